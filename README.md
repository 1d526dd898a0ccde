# Keelgap

Keelgap is a trimmed, low-noise bandgap voltage reference for SKY130, meant as the reference of a data converter, PLL or memory on a mixed-signal chip. It has two output ranges, 1.2 V and 0.9 V, drives 10 pF, and runs from 1.62 V to 1.98 V over -40 C to 125 C. An op-amp bandgap core (a Kuijk cell on a 1:8 pnp_05v5 pair, drawn as 2 and 16 units, with 30 uA a branch) makes about 1.22 V. A five-bit trim shifts the weight of ΔVbe by moving the inverting input's tap along a shunt ladder whose units shorten along the codes, so every code moves the output by the same step. A divider gives a 0.8 V tap, and a two-stage buffer with switched feedback amplifies it by 1.5 or 1.125.

```
 EN ─────────┬──────────────┬──────────────────────────┐
             │              │                          │
        kg_startup ──kick──►kg_error_amp ──vbg──┐      │
             ▲  (senses vbg)   ▲ inp ▲ inn │nbias│      │
             │                 │     │     │     ▼      ▼
             └──── vbg ◄───────┴─────┴── kg_core_res ──vtap──► kg_buffer ──► VOUT (10 pF)
 TRIM[4:0] ──────────────────────────────►  │     │             ▲    ▲
                                         e1 │     │ e8      RANGE   nflat
                                         kg_pnp_array (2 + 16 units)

 kg_bias: vtap ──► flat bias ──► nflat (amplifier tail, buffer), pflat (amplifier cascode)
```

The pnp array, the core resistors with their trim ladder and switch tree, and the error amplifier are drawn in Magic, DRC-clean and LVS-matched, and every row below is simulated with these three cells extracted (capacitance only). The start-up, the flat bias cell and the buffer are still schematics, simulated with junction areas and estimated wire loads, and the wires between the blocks are estimated loads in the SPICE top. The error amplifier and the buffer are compensated into the source of a cascode over their input pairs, so that their output devices' gates follow VDD and the output rejects supply ripple up to 10 MHz. The bias cell sets the amplifier's tail and the buffer's currents nearly flat in temperature, so that only the core branches stay PTAT. The buffer's output stage is class AB: the loop turns the sink up as it turns the PMOS source down, so the sink follows the load and not the resistor corner. The start is ordered so that nothing drives vbg or VOUT ahead of the loops that hold them: the start-up holds the amplifier's output on a diode of the output device rather than at VSS, the amplifier's tail has a start unit that does not wait for the flat bias, and the buffer holds VOUT at VSS until its own bias is up.

## Results

The figures below come from `signoff run signoff/keelgap.toml -j 8` at commit 0d6b565, with the core extracted, at the corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high resistors and capacitors), ff_hot (ff, 1.98 V, 125 C, low resistors and capacitors) and ss_hot (ss, 1.62 V, 125 C, low resistors and capacitors). The run took 27.1 minutes on 8 cores while the crossing runs shared the machine. Each row gives the worst value over the corners, and over 30 fixed-seed mismatch samples at every corner where the row has samples. TC and accuracy figures are after trim unless marked untrimmed. The box TC is read from a sweep at 15 C steps from -40 C to 125 C. Every figure comes from the transistors except model_agreement, which compares the model with them. The datasheet (`doc/datasheet.rst`) gives the same figures with their conditions. Only SIGNOFF PASS is signed off. In this run `signoff/keelgap.toml` ended SIGNOFF PASS, with the start-up, the bias and the buffer simulated from their schematics, and `signoff/keelgap_core.toml` ended SIGNOFF OPEN, so the design as a whole is not signed off.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| function_typical | 1.188 V to 1.212 V | 1.1988 V | tt | met |
| function_1v2 | 1.164 V to 1.236 V | 1.1958 V | ff_hot | met |
| function_0v9 | 0.873 V to 0.927 V | 0.8969 V | ff_hot | met |
| tc_1v2 | at most 50 ppm/C | 19.3 ppm/C | ff_hot | met |
| tc_0v9 | at most 50 ppm/C | 19.4 ppm/C | ff_hot | met |
| accuracy_1v2 | within ±0.5 % | -0.381 % | ff_hot, sample 18 | met |
| accuracy_0v9 | within ±0.5 % | +0.395 % | ss_cold, sample 2 | met |
| noise_1v2 | at most 120 uV | 95.2 uV | ff_hot | met, 21 % margin |
| psrr | at least 45 dB | 63.1 dB | ss_hot, 1.2 V range | met |
| startup | at most 50 us | 10.1 us | ss_cold, 0.9 V range | met |
| pm_amplifier | at least 55 deg | 76.4 deg | ff_hot | met |
| pm_buffer | at least 55 deg | 64.5 deg | ff_hot, 1.2 V range | met |
| supply_current | at most 200 uA | 167.8 uA | tt, 1.2 V range | met |
| model_agreement | at most 1.5 mV | 0.28 mV | ss_cold | met (model against transistors) |
| tc_1v2_stretch | at most 25 ppm/C at tt | 16.3 ppm/C | tt | met (stretch) |
| tc_0v9_stretch | at most 25 ppm/C at tt | 16.2 ppm/C | tt | met (stretch) |
| noise_1v2_stretch | at most 60 uV at tt | 82.6 uV | tt | missed (stretch) |
| tc_1v2_mismatch | at most 50 ppm/C | 32.3 ppm/C | ss_cold, sample 15 | met (stretch) |
| untrimmed_error_1v2 | reported | -0.71 % to +1.18 % | over 120 samples | reported |
| untrimmed_tc_1v2 | reported | 13.3 to 41.6 ppm/C | over 120 samples | reported |

The project adds rows of its own, in the same run. Every one is met.

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| psrr_10k | at least 45 dB | 63.0 dB | ss_hot, 1.2 V range |
| psrr_100k | at least 30 dB | 41.7 dB | ss_cold, 1.2 V range |
| psrr_floor | at least 10 dB | 18.9 dB | ss_hot, 1.2 V range |
| psrr_codes | at least 45 dB | 55.5 dB | ss_hot, code 31, 1.2 V range |
| psrr_low_supply | at least 45 dB | 50.2 dB | ff_hot, code 31, 1.2 V range |
| supply_step | at most 30 mV | 7.43 mV | ss_hot, 1.2 V range |
| load_dc | at most 1 mV | 0.36 mV | ff_hot, 1.2 V range |
| load_step | at most 40 mV | 4.78 mV | ss_hot, 1.2 V range |
| load_step_settle | at most 2 us | 0.21 us | ff_hot, 0.9 V range |
| overload_recovery | at most 10 us | 0.52 us | ss_cold, 1.2 V range |
| supply_current_corners | at most 240 uA | 227.5 uA | ss_hot, code 31, 1.2 V range |
| pm_amplifier_codes | at least 55 deg | 76.2 deg | ff_hot, code 0 |
| pm_buffer_codes | at least 55 deg | 64.0 deg | ff_hot, code 31, 1.2 V range |
| startup_overshoot | at most 5 % | 3.29 % | ss_hot, 0.9 V range |
| startup_en | at most 50 us | 17.0 us | ss_cold, 0.9 V range |
| startup_dip | at most 50 us | 3.45 us | ff_hot, 1.2 V range |
| startup_slow | at most 50 us | 0 us | settled when the ramp ends, every corner |
| trim_step_min | at least 1.5 mV | 2.53 mV | ss_cold |
| trim_step_max | at most 3.0 mV | 2.62 mV | ss_hot |
| trim_span_low | at most -3 % | -3.40 % | ss_cold |
| trim_span_high | at least +3 % | +3.19 % | ss_cold |
| trim_step_min_mismatch | at least 1.5 mV | 2.42 mV | ss_cold, sample 3 |
| trim_step_max_mismatch | at most 3.0 mV | 2.78 mV | ss_hot, sample 19 |
| trim_span_low_mismatch | at most -3 % | -3.36 % | ss_cold, sample 12 |
| trim_span_high_mismatch | at least +3 % | +3.14 % | ss_cold, sample 3 |
| trim_inflection_low | at most 315.65 K | 187.5 K | ff_hot |
| trim_inflection_high | at least 315.65 K | 455.9 K | ss_cold |
| disabled_output | at most 10 mV | 0.37 mV | ff_hot |

The start rows judge the events of one bench, `benches/startup_events.sp`: the 10 us supply ramp from 0 V, EN rising after 10 us low on a live supply, EN low for 0.5 us, a 10 us dip of the supply to 0.9 V with 1 us edges, and a 100 us ramp from 0 V. startup_overshoot is the largest rise of VOUT above its final value after any of them. The output stays within 0.1 % of its final value from the end of the 100 us ramp at every corner, so startup_slow is 0 us. The locked startup row counts 0 us where the output has settled before the 10 us ramp ends.

The supply current is at most 227.5 uA at any corner, under the 238 uA that leaves room for the filter's comparator and delay (2 uA) within the 240 uA row.

In this run no operating point of the stability benches fell back to ngspice's transient operating point (their run logs were searched for it, and signoff printed no note of it), as some at codes 0 and 31 did before the repairs. Those benches still start from 0 V, not from the trim search's seeds.

The load rows are the output's limits, each with 10 pF on VOUT: 20 uA drawn from VOUT or pushed into it, in DC and in steps with 100 ns edges, and 60 uA either way for 20 us, after which VOUT is back within 0.1 % in 0.52 us at worst. The overload bench also ramps the load slowly to find where VOUT leaves 1 mV of its unloaded value: 63.7 uA drawn and 46.1 uA pushed in at worst, both at ff_hot on the 1.2 V range (the datasheet gives each corner). Push current into VOUT only with 10 pF on it: with less, the output oscillates for as long as the current flows, worst at ss_cold.

The trim search took 19.6 s to 37.4 s of CPU a search in this run, 25.8 s at its median, over its 124 searches, so every search met the 40 s aim; 1 search needed the supply-ramp fallback for a seed.

The model of error and noise is fitted at each corner to runs of the blocks and compared with the whole reference at the code that the transistor search chose. In the same run it lies within 0.28 mV of the transistors from -40 C to 125 C, chooses the search's code at three corners and one code above it at ss_hot (16 against 15), and predicts an untrimmed sigma of 5.24 mV to 5.34 mV and 74.4 uV to 95.0 uV of output noise.

Two planted circuit faults are caught in the same run. The error amplifier's inputs exchanged in the top fail the psrr row (the core never regulates, with VOUT at 0.09 V to 0.61 V at the operating point, so the psrr bench claims no rejection (0 dB) at every corner). R2 drawn at the R1 units' length fails trim_inflection_low, because the core's inflection at code 0 rises to 586 K to 747 K (313 C to 474 C).

The drawn core has its own configuration, `signoff/keelgap_core.toml` (`signoff run signoff/keelgap_core.toml` at commit 3411402). Its DRC (KLayout's deck and Magic's full rules), LVS and extraction pass for the three drawn cells, and a layout fault, an emitter strap drawn one pitch off, is refused by LVS. Its one row, function_1v2, is met at all four corners with the core extracted (1.1958 V to 1.1988 V), but the row stays open because the start-up, the bias and the buffer have no layout yet, so the configuration ends SIGNOFF OPEN.

The untrimmed output at code 16 has a model sigma of 5.24 mV to 5.34 mV (0.44 % to 0.45 %) at the four corners, 4.04 mV to 4.18 mV of it from the error amplifier, 3.10 mV to 3.17 mV from the core and 1.08 mV to 1.14 mV from the buffer (model bench, same run). The narrowest trim span over mismatch, +3.14 %, covers 7.1 sigma. `make review-spread` at commit 0d6b565 gives each block's share of the TC after trim too: the error amplifier's offset is nearly constant in temperature, so the trim turns it into slope, and it carries 4.1 to 7.1 ppm/C of sigma of the trimmed TC against 2.3 to 4.7 ppm/C for the pnp array (Design review, H5 and T6).

`make crossings`, outside CI, ran each block's shortest bench at eight crossings of the specification's ranges (listed in Crossings), with the start-up events and the overload bench among them. It was started at commit b3da81c, whose circuits and benches are those of 0d6b565, and its PSRR runs at ss_cold and its function run at ff_reshigh_cold were made again at commit 3411402 (`scripts/crossings.py --reuse`), after a mid-run change of the PSRR bench and a fix of the function bench's check of its measures. All 420 of its figures meet their limits. At the three crossings that missed before, the buffer's margin is 60.3 deg and its least PSRR 16.2 dB at ss, 1.62 V, -40 C with passives low, 20 uA pushed in moves VOUT by 0.50 mV at ff, 1.98 V, 125 C with passives high, and PSRR at 1 kHz is 45.06 dB at fs, 1.62 V, 125 C (code 31, 1.2 V range), only 0.06 dB over its limit. The noise at ff, 1.98 V, 125 C with passives high, code 31, is 107.0 uV, under the 120 uV limit but over the 102 uV of the plan's margin.

Rows that are not met yet, and parts that are not built yet, are listed in `signoff/pending`, which CI prints after every run.

## Layout

| Cell | Size | Matching |
|---|---|---|
| kg_pnp_array | 51.8 um × 32.5 um | Q1's two units at the centre of a 3 × 6 block of units, Q2's sixteen around them, a ring of dummies |
| kg_core_res | 261.0 um × 119.8 um | the R1 pair interleaved in one row of 5.73 um units with dummies at the ends, R2 beside it, the ladder with its segment in one block, the divider in one row |
| kg_error_amp | 149.6 um × 116.3 um | the input pair as a common-centroid quad with dummies, the mirror load in four rows of alternating fingers (M3, M4, M4, M3) with end dummies, the cascodes as ABBA between dummies, the five flat tail units, the start unit M5f and the nbias diode in one row between dummies, the output device and its replica in one row, both MIM capacitors over the devices |

The sizes are the drawn GDS files' extents, whose areas signoff reports in `signoff run signoff/keelgap_core.toml` at commit 3411402 (1680.8, 31256 and 17398 um²). Each cell is drawn by one Magic Tcl script in `layout/`, and `make layout` writes the GDS files into `build/layout`. The plots in `doc/layout_*.png` are written by `make layout-plots`.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V |
| vout | output | 1.2 V or 0.9 V, up to 10 pF |
| en | input | high: on; low: every bias current off (leakage remains) and vout pulled to vss |
| range | input | high: 1.2 V (gain 1.5); low: 0.9 V (gain 1.125) |
| trim4 to trim0 | input | binary trim code; code 16 is the centre, and a higher code gives a higher output |

Inputs swing between vss and vdd. A high is at least 0.8·vdd and a low at most 0.2·vdd. Each cell drives its switch gates through its own inverters on vdd. The SPICE top is `spice/keelgap.spice`, with the pin order `vdd vss vout en range trim4 trim3 trim2 trim1 trim0`.

## Using the design

| Command | What it does |
|---|---|
| `make` | netlists the schematics and runs the func bench at tt, which prints vout on both ranges |
| `make layout` | draws the three core cells with Magic into `build/layout` |
| `make check` | the test command: pytest, then `signoff run` on `signoff/keelgap.toml` and `signoff/keelgap_core.toml`, each whole |
| `make review` | the review runs, which take longer than CI allows (logs in build/review) |
| `make crossings` | each block's shortest bench at the crossings of the ranges, written to `doc/crossings.rst` |
| `make review-model` | the model bench at every corner, compared with the whole reference at codes 0, 8, 16, 24 and 31 |
| `make model-records` | the model trimmed over 1000 draws of offsets a corner, from the model bench's parameters in the last signoff run, written to `doc/model_records.rst` |
| `make datasheet-plots` | the datasheet's plots from the last signoff run (`RUN="..."` names it in each plot) |

The leaf cells are xschem schematics in `xschem/`. kg_error_amp, kg_startup, kg_bias and kg_buffer are drawn by hand, with the reason for each size beside the device. The regular cells, kg_pnp_array and kg_core_res, are typed out by `scripts/gen_core.py`, and each of their files says so. Change the script, run it, and commit both, because a test compares the committed schematics with what the script writes. `make netlist` turns the schematics into `build/netlist/CELL.spice` and checks their port order.

The benches are plain ngspice decks in `benches/`. The trim search is a command bench, `benches/trim.py`, which runs the whole reference for each corner and mismatch sample. It takes a seed at the middle code (from the corner without mismatch for a sample), solves the 27 C points from it, and runs each temperature sweep in its own ngspice run from the middle code's -40 C solution with its own code's switch tree, so that every point that gives a figure converges by Newton at a tolerance of 1e-7. A search takes 19.6 s to 37.4 s of CPU with the core extracted, 25.8 s at the median over the 124 searches of the run above, against 156 s for the earlier search, which started every point from 0 V and failed on this circuit. Every search of that run meets the 40 s aim, which the second cut before its repairs missed at ss_cold (up to 47.6 s, in the records Trim search CPU, attempts 1 to 3). The bench prints its time and the number of points that fell back to gmin stepping or to the supply-ramp seed. On the first circuit, where the earlier search still worked, the new one takes 22.9 s against 75.1 s at tt and chooses the same code, with the TC figures within 0.002 ppm/C, every operating point within 0.01 uV and the 1.2 V curves within 0.01 uV, but one point of the 0.9 V curve (-40 C) moved by 0.29 uV, past the 0.1 uV aim, because the earlier search met only the default tolerance there (see the Design review, G8). The model bench, `benches/model.py`, fits the model to runs of the core and of the buffer, runs the trim search's rule on the whole reference, and compares the two; with `--fit` it fits the core alone. The spread bench, `benches/spread.py`, gives each block's share of the untrimmed spread and of the TC left after a trim at 27 C, from each block's curve at the middle code solved with the trim search's seeds. The measurement code (box TC, curvature fit, trim choice, PSRR and integrated noise) and the model of error and noise (`keelgap/model.py`) are the Python package `keelgap`.

## Sign-off

`signoff` is the project's sign-off tool, and the project needs it. It runs the benches at every corner, with fixed-seed mismatch where a row asks for it, and holds each figure to the specification's limit, which is copied unchanged into `signoff/keelgap.limits.toml`. Its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, so the design is not signed off.

## Tools

| Tool | Used for |
|---|---|
| signoff | sign-off of every specification row |
| ngspice 45 | every simulation |
| xschem | schematics and their netlists |
| Magic | layout scripts, DRC and extraction (through signoff) |
| KLayout | DRC (through signoff) and the layout plots |
| SKY130 kit under `$PDK_ROOT` | device models and symbols |
| Python 3 with numpy, scipy, matplotlib and pytest | measurement code and its tests |
| GNU make | the build |

`.ci/run` installs the Python packages with pip and then runs `make check`.

## Documents

The folder `doc` holds the Datasheet (the user's guide with the results and the main curves), the Model records (the model trimmed over 1000 draws a corner), the Design review (each finding on the plan, on the first circuit and on the drawn core, its fix and the run that covers it, with the results of the review runs), Crossings (the last crossing run), Design failures (each failure met so far, with its cause and fix), and in `doc/attempts` the records of each attempt at an aim that is still missed.
