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
                                         e1 │     │ e8      RANGE   nbias
                                         kg_pnp_array (2 + 16 units)
```

The pnp array, the core resistors with their trim ladder and switch tree, and the error amplifier are drawn in Magic, DRC-clean and LVS-matched, and every row below is simulated with these three cells extracted (capacitance only). The start-up and the buffer are still schematics, simulated with junction areas and estimated wire loads, and the wires between the blocks are estimated loads in the SPICE top.

## Results

The figures below come from the CI run of commit db336b2, `signoff run signoff/keelgap.toml` in `make check` on a clean clone, with the core extracted, at the corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high resistors and capacitors), ff_hot (ff, 1.98 V, 125 C, low resistors and capacitors) and ss_hot (ss, 1.62 V, 125 C, low resistors and capacitors). Each row gives the worst value over the corners, and over 30 fixed-seed mismatch samples a corner where the row has samples. TC and accuracy figures are after trim unless marked untrimmed. The box TC is read from a sweep at 15 C steps from -40 C to 125 C. Every figure comes from the transistors except model_agreement, which compares the model with them. The datasheet (`doc/datasheet.rst`) gives the same figures with their conditions. Only SIGNOFF PASS is signed off. In this run `signoff/keelgap.toml` ended SIGNOFF PASS, with the start-up and the buffer simulated from their schematics, and `signoff/keelgap_core.toml` ended SIGNOFF OPEN, so the design as a whole is not signed off.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| function_typical | 1.188 V to 1.212 V | 1.2008 V | tt | met |
| function_1v2 | 1.164 V to 1.236 V | 1.1976 V | ss_cold | met |
| function_0v9 | 0.873 V to 0.927 V | 0.9018 V | ff_hot | met |
| tc_1v2 | at most 50 ppm/C | 15.8 ppm/C | ss_cold | met |
| tc_0v9 | at most 50 ppm/C | 15.8 ppm/C | ss_cold | met |
| accuracy_1v2 | within ±0.5 % | -0.400 % | ff_hot, sample 9 | met |
| accuracy_0v9 | within ±0.5 % | -0.399 % | ff_hot, sample 9 | met |
| noise_1v2 | at most 120 uV | 88.1 uV | ff_hot | met, 27 % margin |
| psrr | at least 45 dB | 57.3 dB | ss_cold, 1.2 V range | met |
| startup | at most 50 us | 0.78 us | ss_cold, 1.2 V range | met |
| pm_amplifier | at least 55 deg | 75.2 deg | ss_hot | met |
| pm_buffer | at least 55 deg | 67.7 deg | ss_hot, 1.2 V range | met |
| supply_current | at most 200 uA | 185.2 uA | tt, 1.2 V range | met |
| model_agreement | at most 1.5 mV | 0.28 mV | ss_cold | met (model against transistors) |
| tc_1v2_stretch, tc_0v9_stretch | at most 25 ppm/C at tt | 15.2 ppm/C | tt | met (stretch) |
| noise_1v2_stretch | at most 60 uV at tt | 79.8 uV | tt | missed (stretch) |
| tc_1v2_mismatch | at most 50 ppm/C | 34.9 ppm/C | ss_cold, sample 19 | met (reported) |
| untrimmed_error_1v2 | reported | -0.68 % to +1.47 % | over 90 samples | reported |
| untrimmed_tc_1v2 | reported | 13.2 to 36.7 ppm/C | over 90 samples | reported |

The project adds rows of its own, in the same run. The trim steps between neighbouring codes lie between 2.53 mV and 2.63 mV at the four corners, and between 2.42 mV and 2.82 mV over mismatch (limits 1.5 mV and 3.0 mV). Codes 0 and 31 reach -3.41 % and +3.20 % of the code 16 output at the four corners, and -3.38 % and +3.15 % over mismatch (limits -3 % and +3 %). PSRR at 1 kHz is at least 56.0 dB at codes 0 and 31 on both ranges at every corner, and at least 52.8 dB at ff_hot with a 1.62 V supply at codes 0, 16 and 31. The output with EN low is 0.72 mV at ff_hot (limit 10 mV). The core's fitted inflection lies between -93.2 C and -85.8 C at code 0 and between 190.6 C and 311.7 C at code 31, so the trim reaches the middle of the temperature range, 42.5 C, at every corner (rows trim_inflection_low and trim_inflection_high, from the model bench's fit of the core alone).

The model of error and noise is fitted at each corner to runs of the blocks and compared with the whole reference at the code that the transistor search chose. It lies within 0.28 mV of the transistors from -40 C to 125 C, chooses the same code as the search at every corner, and predicts an untrimmed sigma of 5.49 mV to 5.66 mV and 75.3 uV to 88.0 uV of output noise. Over 1000 draws of offsets a corner (`make model-records`), the search's rule keeps the box TC at or under 47.5 ppm/C, and a trim at 27 C alone reaches 54.6 ppm/C in the worst draw.

Two planted circuit faults and one layout fault are caught in the same run. The error amplifier's inputs exchanged in the top fail the psrr row. R2 drawn at the R1 units' length fails trim_inflection_low, because the core's inflection at code 0 rises to 601 K to 891 K (328 C to 618 C). In the drawn core's configuration, an emitter strap drawn one pitch off is refused by LVS.

The drawn core has its own configuration, `signoff/keelgap_core.toml`, in the same CI run. Its DRC (KLayout's deck and Magic's full rules), LVS and extraction pass for the three drawn cells. Its one row, function_1v2, is met at all four corners with the core extracted (1.1976 V to 1.2021 V), but the row stays open because the start-up and the buffer have no layout yet.

The untrimmed output at code 16 has a sigma of 5.5 mV to 5.8 mV (0.46 % to 0.48 %) at the four corners, 4.4 mV to 4.6 mV of it from the error amplifier and 2.9 mV from the core resistors (`make review-spread`, 60 samples a corner). The narrowest trim span over mismatch, +3.15 %, covers 6.5 sigma.

Rows that are not met yet, and parts that are not built yet, are listed in `signoff/pending`, which CI prints after every run.

## Layout

| Cell | Size | Matching |
|---|---|---|
| kg_pnp_array | 51.8 um × 32.5 um | Q1's two units at the centre of a 3 × 6 block of units, Q2's sixteen around them, a ring of dummies |
| kg_core_res | 261.0 um × 119.8 um | the R1 pair interleaved in one row of 5.73 um units with dummies at the ends, R2 beside it, the ladder with its segment in one block, the divider in one row |
| kg_error_amp | 149.6 um × 74.2 um | the input pair as a common-centroid quad with dummies, the mirror interdigitated, the output device and its replica in one row, both MIM capacitors over the devices |

The sizes are the drawn GDS files' extents, whose areas signoff reports in the same CI run (1680.8, 31256 and 11100 um²). Each cell is drawn by one Magic Tcl script in `layout/`, and `make layout` writes the GDS files into `build/layout`. The plots in `doc/layout_*.png` are written by `make layout-plots`.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V |
| vout | output | 1.2 V or 0.9 V, up to 10 pF |
| en | input | high: on; low: every current off and vout pulled to vss |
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

The benches are plain ngspice decks in `benches/`. The trim search is a command bench, `benches/trim.py`, which runs the whole reference for each corner and mismatch sample. It solves the middle code once, then starts every other point from that solution, so that each point converges by Newton. A search takes 17 s to 23 s of CPU at tt with the core extracted (the bench prints its time and the number of points that needed gmin stepping), against 156 s for the earlier search, which started every point from 0 V and failed on this circuit. On the first circuit, where the earlier search still worked, the two agree within 0.01 uV at every operating point and within 0.09 uV on the 1.2 V curves, but one point of the 0.9 V curve (-40 C) moved by 0.29 uV, past the 0.1 uV aim, because the earlier search met only the default tolerance there (see the Design review, G8). The model bench, `benches/model.py`, fits the model to runs of the core and of the buffer, runs the trim search's rule on the whole reference, and compares the two; with `--fit` it fits the core alone. The spread bench, `benches/spread.py`, gives each block's share of the untrimmed spread. The measurement code (box TC, curvature fit, trim choice, PSRR and integrated noise) and the model of error and noise (`keelgap/model.py`) are the Python package `keelgap`.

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

The folder `doc` holds the Datasheet (the user's guide with the results and the main curves), the Model records (the model trimmed over 1000 draws a corner), the Design review (each finding on the plan and on the first circuit, its fix and the run that covers it, with the results of the review runs), Crossings (the last crossing run) and Design failures (each failure met so far, with its cause and fix).
