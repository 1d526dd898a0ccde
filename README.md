# Keelgap

Keelgap is a trimmed, low-noise bandgap voltage reference for SKY130, meant as the reference of a data converter, PLL or memory on a mixed-signal chip. It has two output ranges, 1.2 V and 0.9 V, drives 10 pF, and runs from 1.62 V to 1.98 V over -40 C to 125 C. An op-amp bandgap core (a Kuijk cell on a 1:8 pnp_05v5 pair) makes about 1.22 V. A five-bit trim shifts the weight of ΔVbe by moving the inverting input's tap along a shunt ladder. A divider gives a 0.8 V tap, and a two-stage buffer with switched feedback amplifies it by 1.5 or 1.125.

```
 EN ─────────┬──────────────┬──────────────────────────┐
             │              │                          │
        kg_startup ──kick──►kg_error_amp ──vbg──┐      │
             ▲  (senses vbg)   ▲ inp ▲ inn │nbias│      │
             │                 │     │     │     ▼      ▼
             └──── vbg ◄───────┴─────┴── kg_core_res ──vtap──► kg_buffer ──► VOUT (10 pF)
 TRIM[4:0] ──────────────────────────────►  │     │             ▲    ▲
                                         e1 │     │ e8      RANGE   nbias
                                         kg_pnp_array (1 + 8 units)
```

The design is at its first cut. Every block is transistors on the kit's models and is simulated as a schematic, with junction areas and estimated wire loads. Nothing is drawn yet, so no figure below comes from an extracted layout.

## Results

The figures below come from the CI run, `signoff run signoff/keelgap.toml` in `make check`, on the schematic at the corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high resistors and capacitors) and ff_hot (ff, 1.98 V, 125 C, low resistors and capacitors). Each row gives the worst value over the corners, and over 30 fixed-seed mismatch samples a corner where the row has samples. TC and accuracy figures are after trim unless marked untrimmed.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| function_typical | 1.188 V to 1.212 V | 1.2003 V | tt | met |
| function_1v2 | 1.164 V to 1.236 V | 1.1972 V | ss_cold | met |
| function_0v9 | 0.873 V to 0.927 V | 0.8981 V | ss_cold | met |
| tc_1v2 | at most 50 ppm/C | 16.5 ppm/C | ss_cold | met on the schematic, extracted core pending |
| tc_0v9 | at most 50 ppm/C | 16.4 ppm/C | ss_cold | met on the schematic, extracted core pending |
| accuracy_1v2 | within ±0.5 % | -0.391 % | ff_hot, sample 30 | met |
| accuracy_0v9 | within ±0.5 % | -0.399 % | ss_cold, sample 15 | met |
| noise_1v2 | at most 120 uV | 102.9 uV | ff_hot | met, 14 % margin |
| psrr | at least 45 dB | 59.1 dB | ss_cold, 1.2 V range | met |
| startup | at most 50 us | 0.92 us | ss_cold, 1.2 V range | met |
| pm_amplifier | at least 55 deg | 68.1 deg | ff_hot | met |
| pm_buffer | at least 55 deg | 66.2 deg | ff_hot, 1.2 V range | met |
| supply_current | at most 200 uA | 148.9 uA | tt, 1.2 V range | met |
| model_agreement | at most 1.5 mV | not measured | | pending, no model yet |
| tc_1v2_stretch, tc_0v9_stretch | at most 25 ppm/C at tt | 15.9 ppm/C | tt | met (stretch) |
| noise_1v2_stretch | at most 60 uV at tt | 93.4 uV | tt | missed (stretch) |
| tc_1v2_mismatch | at most 50 ppm/C | 33.4 ppm/C | ff_hot, sample 15 | met (reported) |
| untrimmed_error_1v2 | reported | -1.79 % to +1.40 % | over 90 samples | reported |
| untrimmed_tc_1v2 | reported | 14.7 to 64.6 ppm/C | over 90 samples | reported |

The project adds rows of its own. The trim steps between neighbouring codes lie between 2.19 mV and 2.90 mV (limits 1.5 mV and 3.0 mV), codes 0 and 31 reach -3.11 % and +3.33 % of the code 16 output (limits -3 % and +3 %), and the output with EN low is 0.71 mV at ff_hot (limit 10 mV).

Rows that are not met yet, and parts that are not built yet, are listed in `signoff/pending`, which CI prints after every run.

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
| `make check` | the test command: pytest, then `signoff run signoff/keelgap.toml`, whole |
| `make review` | the review runs, which take longer than CI allows (logs in build/review) |

The leaf cells are xschem schematics in `xschem/`. They are typed out by `scripts/gen_core.py` (kg_pnp_array, kg_core_res, kg_error_amp) and `scripts/gen_output.py` (kg_startup, kg_buffer), and each file says so. Change the script, run it, and commit both, because a test compares the committed schematics with what the scripts write. `make netlist` turns the schematics into `build/netlist/CELL.spice` and checks their port order.

The benches are plain ngspice decks in `benches/`. The trim search is a command bench, `benches/trim.py`, which runs the whole reference in one ngspice session for each corner and mismatch sample. The measurement code (box TC, curvature fit, trim choice, PSRR and integrated noise) is the Python package `keelgap`.

## Sign-off

`signoff` is the project's sign-off tool, and the project needs it. It runs the benches at every corner, with fixed-seed mismatch where a row asks for it, and holds each figure to the specification's limit, which is copied unchanged into `signoff/keelgap.limits.toml`. Its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, so the design is not signed off.

## Tools

| Tool | Used for |
|---|---|
| signoff | sign-off of every specification row |
| ngspice 45 | every simulation |
| xschem | schematics and their netlists |
| SKY130 kit under `$PDK_ROOT` | device models and symbols |
| Python 3 with numpy, scipy, matplotlib and pytest | measurement code and its tests |
| GNU make | the build |

`.ci/run` installs the Python packages with pip and then runs `make check`.

## Documents

The folder `doc` holds the Design review (each finding on the plan, its fix and the run that covers it, with the results of the review runs) and Design failures (each failure met so far, with its cause and fix).
