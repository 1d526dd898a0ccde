Design review
=============

The plan was reviewed before design work by reading the specification and
the plan against the kit's model cards. Each finding below gives the failing
case that was worked through, its severity, the fix that went into the design,
and the run that covers it. No limit of the specification was eased. The results of
the runs are given under Review runs at the end.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The core centred on the ideal-diode formula. The kit's pnp
       (IKF, NKF and VAR terms) raises Vbe and ΔVbe, so R1/R2 = 9.6 puts vbg
       near 1.29 V and VOUT near 1.25 V at tt, code 16, which the trim cannot
       recover.
     - serious
     - R1/R2 and the vtap ratio are set together from a core temperature
       sweep on the kit models, so that code 16 is the TC optimum and
       1.200 V at tt.
     - ``make review-core`` (core_sweep bench at codes 0, 16 and 31, tt),
       func at tt, the untrimmed figures of the trim bench
   * - R2
     - The model compared at a different code from the transistors. One
       code step (2 to 3.5 mV) alone breaks the 1.5 mV agreement limit.
     - serious
     - The agreement is taken at the code that the transistor search chose,
       with a quadratic fit in code and the buffer's simulated transfer.
       The model's own code and its difference from the search's are
       printed apart.
     - model bench in CI (row model_agreement at every corner);
       ``make review-model`` (codes 0, 8, 16, 24 and 31 at every corner);
       tests/test_model.py (the model and the search choose one code on one
       synthetic family)
   * - R3
     - Flicker noise of an nfet_01v8 input pair (NOIA = 2.5e42, EF = 0.84)
       puts 87 to 99 uV at VOUT and breaks the 120 uV limit.
     - serious
     - The error amplifier's pair is nfet_01v8_lvt in weak inversion, about
       800 um² per device, with a long-channel PMOS mirror.
     - ``make review-noise`` (noise with every device's contribution at tt
       and ff_hot)
   * - R4
     - The pnp base-current flicker noise (KF = 4.94e-11, AF = 1.30) was not
       budgeted and takes 40 to 45 uV at VOUT.
     - moderate
     - The budget carries it as its own line. Under 15 % margin at ff_hot
       moves the core to 2 and 16 units or a higher branch current.
     - ``make review-noise``, with the pnp share listed
   * - R5
     - A series trim ladder cannot be drawn, and a shunt ladder of narrow
       units presents up to 4.3 kOhm at the inverting input.
     - moderate
     - The ladder shunts a short segment of R1 with the widest res_high_po
       units, and ladder plus tree stay below 4 kOhm at ss_cold.
     - ``make review-noise`` at codes 0, 16 and 31 at ff_hot
   * - R6
     - The lag on the inverting input (tap, ladder and tree resistance into
       the pair's gate capacitance) is multiplied by about four in the core
       loop and costs 4 to 8 degrees.
     - moderate
     - A capacitor at the non-inverting gate matches the two inputs' time
       constants at code 16, and the loop is designed for 65 degrees at tt.
     - ``make review-stab`` (stab_amp at codes 0, 16 and 31 at every corner)
   * - R7
     - EN driven at 1.62 V from a 1.98 V supply holds a PMOS switch part-on
       at 125 C, and its leakage shifts vbg.
     - moderate
     - Every switch gate is driven by local inverters on VDD.
     - ``make review-enable`` (func at ff_hot with EN at 0.8·VDD against
       EN at VDD)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Trim range, step and code order were never checked. Two exchanged
       leaf switches (codes 5 and 27) or a ladder that covers only ±2 % pass
       every row, because no bench simulates those codes.
     - serious
     - The trim bench measures the 27 C output at all 32 codes at every
       corner and prints the smallest and largest step and the span at codes
       0 and 31. Rows of the project's own configuration hold the step
       between 1.5 mV and 3.0 mV (a negative step fails) and the span to at
       least ±3 %.
     - trim bench, rows trim_step_min, trim_step_max, trim_span_low and
       trim_span_high
   * - S2
     - The TC rows are judged on the schematic core, while the specification
       holds TC on the extracted core. Layout parasitics (one code is about
       9 Ohm of R1) could break the limit unseen.
     - serious
     - The TC search runs on the extracted netlists of the three drawn
       cells, which signoff/keelgap.toml lists with their layouts, so a
       missing or broken layout fails the trim bench.
     - trim bench in CI on the extracted core, rows tc_1v2 and tc_0v9

Third review
------------

The first circuit was reviewed after it landed, at the new ss_hot corner, over
mismatch and at the crossings of the ranges. The figures of the failing cases
are from the first circuit's schematic: the PSRR at ss_hot from the command
named in T1, the sample figures of T2 and T5 from the first circuit's CI run
and that review's runs outside CI (seed 31), the noise of T4 from that
review's crossing run, and the device voltages of T1 from an operating point
of a design run that is not kept. The figures of the fixes name their
runs, which use the core drawn and extracted, and are given under Review runs.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - PSRR at hot, low supply. The output device (W = 54 um, L = 4 um)
       had 0.35 V across it at ss_hot, code 31, against a Vdsat of 0.48 V,
       and the tail units were in triode too. PSRR at 1 kHz was 42.9 dB at
       ss_hot, code 16 (``signoff sim signoff/keelgap.toml psrr --corner
       ss_hot``), and 44.5 dB at ff, 125 C, 1.62 V.
     - serious
     - The output device has 52 fingers of 3 um at L = 2 um, the mirror
       load 56 fingers at L = 4 um at the same W/L, and the tail and bias
       units are 10 um wide, so the output device keeps about 60 mV over its
       Vdsat at 1.62 V and 125 C at code 31 (design run, not kept).
     - rows psrr (every corner, ss_hot included), psrr_codes (codes 0 and
       31, both ranges, every corner) and psrr_low_supply (ff_hot at 1.62 V,
       codes 0, 16 and 31); fs and sf at 125 C and 1.62 V in
       ``make crossings``
   * - T2
     - Trim rows never judged over mismatch. The step grew from 2.2 mV to
       2.9 mV along the codes, so mismatch took the largest step to 3.10 mV
       and the span at code 0 to -2.998 %.
     - moderate
     - The ladder units shorten from 1.08 um to 0.52 um along the codes,
       which makes every step 2.53 mV to 2.63 mV and the span at least
       -3.41 % and +3.19 % at the four corners (CI run of commit 2f66b2d). Rows of the same names with _mismatch judge the 30 samples a
       corner of the accuracy rows.
     - rows trim_step_min, trim_step_max, trim_span_low, trim_span_high and
       their _mismatch rows
   * - T3
     - kg_error_amp, kg_startup and kg_buffer were typed out by a general
       schematic writer.
     - moderate
     - The three cells are hand-written xschem schematics with the reason
       for each size beside the device. scripts/gen_core.py types out only
       the pnp array and the core resistors, on its own.
     - tests/test_schematics.py (the two generated cells equal their
       generator's output, and no other cell says it is generated)
   * - T4
     - Noise margin under 15 %: 117 uV at ff, resistors high, 125 C,
       1.98 V, code 31, against 120 uV.
     - moderate
     - The branches carry 30 uA instead of 20 uA, the tail 70 uA instead of
       40 uA, and Q1 and Q2 are 2 and 16 units, which halves Q1's share of
       base-current flicker noise. The buffer's sink and feedback string were
       cut to keep the supply current under 200 uA.
     - row noise_1v2; ``make crossings`` at codes 0, 16 and 31
   * - T5
     - Untrimmed spread three times the budget: a sigma of 0.87 % to
       0.89 % at the output, so the trim span covered only 3.5 sigma.
     - serious
     - The block shares showed the core resistors first (9.6 mV of 10.2 mV
       at tt), split about equally between the R1 lower units, the R1 upper
       units and R2. Half of each res_high_po_1p41 unit's mismatch is in its
       contact head, so the R1 pair, the segment and R2 moved to
       res_high_po_5p73 units. The mirror load stays at L = 4 um, because at
       L = 2 um it doubled the amplifier's share.
     - ``make review-spread`` (the spread bench over 60 samples at each
       corner); reported row untrimmed_error_1v2

Fourth review
-------------

The model of error and noise was fitted at each corner to runs of the blocks
and then trimmed over many draws of offsets. Its runs showed the cases below.
The model figures are from the model bench in the CI run of commit db336b2 and from ``make
model-records`` on that run's model parameters.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - A trim at 27 C alone, to the code nearest 1.200 V, leaves a box TC
       of up to 54.6 ppm/C (ff_hot). 3 of 4000 model draws break the
       50 ppm/C limit, because the amplifier's offset moves vbg by a constant
       and the trim answers it with a change of slope.
     - moderate
     - None in this core. The datasheet gives the search's rule, which
       needs one temperature sweep a part and keeps every draw at or under
       47.5 ppm/C, and states the single-temperature figure. A
       curvature-corrected core is later work.
     - ``make model-records``; the datasheet's Trimming section
   * - M2
     - The search's rule keeps TC at or under 47.5 ppm/C over 1000 model
       draws at ff_hot, a 5 % margin, while the 30 samples a corner of CI
       reach only 34.9 ppm/C. The 30 samples do not reach the tail that the
       accuracy window forces onto worse codes.
     - moderate
     - None. The row tc_1v2_mismatch stays reported on its 30 samples, and
       the model's tail is recorded.
     - ``make model-records``
   * - M3
     - The buffer's own noise is 16.5 uV to 19.6 uV at VOUT, against its
       10 uV line in the plan's budget.
     - minor
     - None. The model's total, 88.0 uV at ff_hot, agrees with the
       transistors' 88.1 uV and is inside the 102 uV margin.
     - model bench (noise_buffer_uv), row noise_1v2
   * - M4
     - No row held the reach of the trim. A slip in R1/R2, such as R2 drawn
       at the R1 units' length (24.6 um in place of 29.95 um), moves the
       core's inflection at every code, and in the fault's run of the CI run of commit db336b2 the
       inflection at code 0 rose to 601 K to 891 K (328 C to 618 C) at the four corners, against 180 K to 187 K without the slip.
     - moderate
     - The model bench's fit of the core alone holds the inflection at code
       0 below 42.5 C and at code 31 above it, so the trim can reach the
       middle of the temperature range at every corner.
     - rows trim_inflection_low and trim_inflection_high; the planted fault
       r2_drawn_short, caught by trim_inflection_low

Fifth review
------------

The reference with its core drawn was reviewed against what a converter's
reference meets on a chip: supply ripple and steps above 1 kHz, load steps, the
supply current over the corners, and the time of the trim search in CI. The
failing cases are the figures of that review, from the schematic unless marked
extracted. The figures of the fixes are from ``signoff run
signoff/keelgap.toml -j 8`` at commit a5e671d, with the core extracted and
the start-up, the bias and the buffer from their schematics, unless an entry
names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - PSRR fell from about 60 dB at 1 kHz to 40 to 48 dB at 10 kHz, 20 to
       28 dB at 100 kHz and 3 to 5 dB at 1 MHz, and ripple was amplified
       (-0.5 to -2.2 dB) at its worst frequency. A 100 mV supply step with
       100 ns edges moved VOUT by 65 to 73 mV. Both Miller capacitors tied an
       output device's gate to its output at high frequency, so that the
       gate could not follow VDD, and the trim tree's wells sat on VDD.
     - serious
     - The buffer's Cc (about 4.2 pF) runs from VOUT into c1, the source of
       the cascode MC1 over the input pair, and the error amplifier's Cc runs
       from vbg into the source of its cascode MC1, so that both output gates
       follow VDD through their mirrors. The trim tree has its own rail,
       vtree, taken from vbg. PSRR is at least 57.7 dB at 10 kHz (ff_hot),
       43.7 dB at 100 kHz and 17.7 dB at its least from 1 kHz to 10 MHz
       (ss_cold, 1.2 V range). A supply step moves VOUT by at most 5.24 mV
       (ss_cold, 1.2 V range). At 1 kHz PSRR stays at least 57.8 dB, 54.4 dB
       at codes 0 and 31, and 46.8 dB at ff_hot with a 1.62 V supply.
     - rows psrr_10k, psrr_100k, psrr_floor and supply_step at every corner
       and both ranges; psrr, psrr_codes and psrr_low_supply
   * - G3
     - The buffer's sink was its class-A current, 28 uA at tt and 21.8 uA
       at ss_cold, so a 10 uA load step moved VOUT by 19 mV and a sunk load
       beyond about 22 uA at ss_cold lost regulation.
     - serious
     - The sink is three units of the flat 5 uA bias with the feedback
       string, whose nine 8.5 kOhm units carry 12 uA to 16 uA, and the
       output device is cut to W 24 um so that the mirror keeps saturation
       when the load pushes current in. 20 uA drawn or pushed in moves VOUT
       by at most 0.76 mV (ff_hot, 0.9 V range). A 0 to 20 uA step with
       100 ns edges, sourced and sunk, moves it by at most 8.04 mV (ss_cold,
       1.2 V range), and it is back within 0.1 % in at most 0.20 us.
     - rows load_dc, load_step and load_step_settle at every corner and
       both ranges; the datasheet's load limits
   * - G4
     - The supply current was PTAT, 185 uA at tt and 268 uA to 293 uA hot,
       because the amplifier's tail and the buffer's bias were copies of the
       core's current.
     - serious
     - A new cell, kg_bias, sets 2.5 uA from vtap across a 320 kOhm
       res_high_po resistor with an OTA and a follower, and hands it out as
       5 uA units (nflat) and a PMOS gate (pflat). The amplifier's tail (ten
       units, 50 uA), the buffer's tail and sink and the amplifier's cascode
       bias take it, and only the core branches stay PTAT. The reference
       draws 173.9 uA at tt and at most 232.3 uA at every corner (ss_hot,
       code 31, 1.2 V range), which leaves 7.7 uA for the filter and its
       comparator.
     - rows supply_current (tt) and supply_current_corners (every corner,
       both ranges, code 31, from a transient)
   * - G7
     - Making the first cut's currents flat would still have given 216 uA
       to 236 uA at ff_hot, before any new branch.
     - serious
     - The buffer was sized to 43 uA at tt and 45 uA hot with its string
       (design runs of the buffer alone, not kept),
       and the total was checked at every corner before the load rows were
       tuned. The most is 229.4 uA at ff_hot and 232.3 uA at ss_hot, both at
       code 31 on the 1.2 V range.
     - row supply_current_corners
   * - G8
     - Every point of the trim search fell back to gmin stepping, so a
       search took 150 s or more of CPU, and on the second-cut core it
       failed with a transient operating point at -40 C.
     - serious
     - Newton stalls on the pnp emitters, which it raises only in small
       limited steps, and on the switch tree's nodes. The search solves the
       middle code once, starts every 27 C point from that solution, and
       runs each temperature sweep in its own ngspice run from the middle
       code's -40 C solution with its own code's tree, so that no point that
       gives a figure falls back to gmin stepping. A mismatch sample takes
       its first point from the same corner without mismatch, and a seed
       that still fails comes from a transient with the supply ramped over
       10 us. The search tightens reltol to 1e-7, because the default let a
       point stop up to 0.5 mV from its solution (code 31 at tt, in a design
       run that is not kept). A search takes 23.2 s to
       47.6 s of CPU, 30.8 s at the median, so the 40 s aim is missed by six
       ss_cold samples (pending, with three recorded attempts), and the
       configuration takes 13.6 minutes on 8 cores. On the first circuit
       (``signoff sim signoff/keelgap.toml trim --corner tt --samples 0`` at
       commit 0bb92c2, with the earlier ``benches/trim.py`` and with that
       of commit a5e671d) the search takes 22.9 s against 75.1 s and
       chooses the same code, with the TC figures within 0.002 ppm/C, the
       operating points within 0.01 uV and the 1.2 V curves within 0.01 uV.
       One point, -40 C on the 0.9 V curve, moved by 0.29 uV, past the
       0.1 uV aim, because the earlier search had met only the default
       tolerance there. The same search at reltol 1e-6 and 1e-7 differs by
       no more than 0.09 uV.
     - the trim bench's time and its count of gmin-stepped points in every
       run log; the model bench's core sweeps start the same way
   * - G9
     - Capacitance-only extraction cannot see the resistance of the wire
       from the feedback string's top to the VOUT pin, nor of the strings'
       return to VSS (about 1.8 mV at 20 uA for 100 um of minimum metal1).
     - moderate
     - Not built. The feedback string must sense VOUT at the pin on its own
       wire, and the strings must return to the core's VSS point, in the
       macro's layout.
     - signoff/pending (macro_kelvin_sense)

Sixth review
------------

The second cut was reviewed at the edges of its ranges: the crossings that the
project's own crossing runs had found missing, EN toggles and glitches on a
live supply, supply dips, and loads beyond the output's limit. The failing
cases are that review's figures, from the schematic of every cell. The figures
of the fixes are from ``signoff run signoff/keelgap.toml -j 8`` at commit
0d6b565, with the core extracted and the start-up, the bias and the buffer from
their schematics, and from the crossing runs that Crossings lists (``make crossings`` started
at commit b3da81c, whose circuits and benches are those of 0d6b565, with the
PSRR runs at ss_cold and the function run at ff_reshigh_cold made again at
commit 3411402), unless an entry names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - At ss, 1.62 V, -40 C with passives low, code 31, 1.2 V range, the
       buffer's phase margin was 48.7 deg and its least PSRR from 1 kHz to
       10 MHz 6.3 dB. Its cascode MC1 had 40 mV of drain-source voltage
       against a Vdsat of 39 mV, because vcas was built up from VSS
       (1.32 V) while x sat at VDD - Vsg(M5), 0.74 V.
     - serious
     - vcas is one lvt diode (MCP, W 2 um, L 1 um, 0.1 uA) below VDD, so
       it follows VDD - Vsg(M5) and sits about 0.2 V above x. It is filtered
       by 5 pF, and a twin of Cc from c2 through 100 kOhm (CC2, R2) cancels
       at x the ripple current that Cc draws from c1. MC1 has 333 mV over
       Vdsat at that crossing (5 mV before), and the least margin of M1 over
       the corners and crossings is 139 mV (operating points of the
       buffer's design runs at commit 5d29c3d, not kept). At the crossing
       the buffer's margin is 60.3 deg and its least PSRR 16.2 dB (code 31, 1.2 V range).
     - make crossings at ss_reslow_cold; rows pm_buffer_codes
       (64.0 deg at worst) and psrr_floor (18.9 dB at worst)
   * - H2
     - At ff, 1.98 V, 125 C with passives high, 0.9 V range, 20 uA pushed
       into VOUT moved it by 3.16 mV, because the class-A sink followed the
       resistor corner. 60 uA pushed in drove VOUT to 2.23 V, above the
       supply.
     - serious
     - The sink is class AB. M6, a twelfth of M5, copies its current, and
       the copy is taken from a 3 uA bias at node z, whose diode drives the
       sink MS (W 4 um, L 0.5 um) through 60 kOhm bypassed by 1.3 pF. When
       the load pushes current in, the loop turns M5 down and MS up, so the
       sink follows the load. It stands at 2 uA to 9 uA, and the buffer
       draws 35.1 uA at tt against 43.9 uA before. load_dc at the crossing
       is 0.50 mV. 60 uA pushed in or drawn for 20 us is back within 0.1 %
       within 0.52 us of release at worst. VOUT stays within 1 mV of its
       unloaded value up to 63.7 uA drawn and 46.1 uA pushed in at the four
       corners.
     - make crossings at ff_reshigh_hot; rows load_dc (0.36 mV at worst),
       load_step, load_step_settle and overload_recovery at every corner and
       both ranges; the datasheet's absolute maximum load
   * - H3
     - At fs, 1.62 V, 125 C with passives low, code 31, 1.2 V range, PSRR at
       1 kHz was 40.9 dB. The lvt mirror's drain sat 0.375 V below VDD, M4's
       gds rose to 4.73 uS and the first stage's gain fell to about 100.
     - serious
     - The mirror is W 336 um, L 8 um (28 fingers of 12 um), which keeps
       its W/L of 42, so that M3 and M4 see the same drain-source voltage,
       and takes its gain from the length. M4's gds at that crossing falls
       to 2.23 uS. The least PSRR at 1 kHz and 10 kHz at fs_hot_low is
       45.06 dB at 1 kHz and 45.17 dB at 10 kHz (code 31, 1.2 V range). That is only 0.06 dB over the limit, because the start-up's clamp MKA of H4 costs about 2.7 dB there. The new mirror alone gave 47.8 dB (design runs at commit ce7303c, not kept). The core loop's margin is at least 76.2 deg at the four
       corners and 74.4 deg (fs_hot_low, code 0) at the crossings. The drawn amplifier is redrawn to
       match (149.6 um by 116.3 um).
     - make crossings at fs_hot_low; rows psrr_codes (55.5 dB at worst),
       psrr_low_supply (50.2 dB), pm_amplifier_codes
   * - H4
     - VOUT reached 1.83 V when EN rose on a live supply at ff_hot, 1.71 V
       after a 0.5 us EN glitch, and 1.59 V on the 10 us ramp at ss_cold,
       while the start-up row measured only settling. The kick had driven
       vbg far above its value before the amplifier's tail and the flat bias
       were up, and the buffer sourced into VOUT before its loop held.
     - serious
     - The amplifier's tail has a start unit from nbias (M5f, 3 uA to 4 uA),
       which does not wait for kg_bias. The start-up no longer pulls kick to
       VSS. It holds kick on a diode of five of M7's fingers fed from 0.5 MOhm
       of poly, so M7 carries about 40 % of its own current and vbg can
       never be driven past its value, and it lets go at 0.63 V to 0.73 V of
       vbg. An lvt diode from vbg to kick (MKA) keeps M7 from winding up
       through a supply dip. The buffer holds x at VDD and VOUT at VSS until
       a capacitor charged by its own bias shows that the bias is up, and then
       releases x over about 1 us. VOUT rises at most 3.29 % (ss_hot, 4.41 % at the crossings) above its final
       value after the 10 us ramp, EN rising on a live supply, a 0.5 us EN
       glitch, the return from a dip to 0.9 V and a 100 us ramp, and settles
       within 17.0 us after EN and 3.45 us (5.13 us at the crossings) after the dip.
     - rows startup_overshoot, startup_en, startup_dip and startup_slow at
       every corner and both ranges; the startup row; the datasheet's
       start-up events plot
   * - H5
     - The trimmed box TC over 30 samples rose from 34.9 ppm/C on the drawn
       core to 40.8 ppm/C (ss_cold) on the second cut.
     - moderate
     - The spread bench now gives each block's share of the TC after an
       ideal trim at 27 C along the PTAT shape of a code step. On the second
       cut before the repairs (30 samples at ss_cold, commit f8dfde2), the
       error amplifier's mismatch alone left a trimmed TC with a sigma of
       8.99 ppm/C of the 9.64 ppm/C with every block, while its untrimmed TC
       moved with a sigma of only 0.80 ppm/C. Its offset is therefore
       nearly constant in temperature, and the trim, which answers it with
       a change of the PTAT weight, turns it into slope, as the review
       estimated. The pnp array moved the TC by a sigma of 4.9 ppm/C before
       and after trim, and the core resistors' error was trimmed out (4.82
       to 1.24 ppm/C). The mirror's share of the amplifier's offset was the
       larger one, 0.300 mV of 0.405 mV referred to the input at tt (from
       the kit's threshold mismatch and the operating point), and the longer
       mirror of H3 cuts it to 0.154 mV of 0.313 mV. Nothing was changed for
       H5 itself. With the repairs the TC over mismatch is at most 32.3 ppm/C (ss_cold),
       and the spread run on the repaired circuit is in Review runs (T6).
     - row tc_1v2_mismatch (stretch); make review-spread
   * - H6
     - No capacitor on VOUT, 20 uA pushed in, ss_cold: VOUT rang 146 mV
       (finding's run, not repeated). EN low leaves leakage.
     - moderate
     - Documents: push current in only with 10 pF; EN low turns bias
       currents off.
     - no row or run

Review runs
-----------

The review runs are make targets, longer than CI allows, with their logs in
``build/review``. They simulate the pnp array, the core resistors and the
error amplifier from their extracted layouts, and the start-up, the bias and
the buffer from their schematics, except where a run says otherwise. Every
figure below is from the last run of the command named above its table. The
noise, stability, enable, spread and model runs, and the model records, were
made on the repaired second cut at commit 0d6b565. The core sweep (R1) has not
been run since the first cut, so its table describes the first cut.

R1, core sweep (``make review-core``, the core_sweep bench at each corner).
Code 16 gives the least box TC of vbg at tt among codes 0, 16 and 31, and the
trim search at tt chooses code 16 in the CI run of commit 2f66b2d.

.. list-table::
   :header-rows: 1

   * - Corner
     - vbg at codes 0, 16, 31 (V)
     - vout at code 16 (V)
     - Box TC of vbg at codes 0, 16, 31 (ppm/C)
   * - tt
     - 1.1788, 1.2207, 1.2600
     - 1.2008
     - 122.1, 15.5, 102.0
   * - ss_cold
     - 1.1786, 1.2202, 1.2592
     - 1.2001
     - 128.8, 21.0, 93.2
   * - ff_hot
     - 1.1795, 1.2219, 1.2618
     - 1.2022
     - 110.3, 18.2, 117.0
   * - ss_hot
     - 1.1800, 1.2224, 1.2623
     - 1.2024
     - 114.6, 17.6, 113.0

R3, R4, R5 and T4, noise with every device's contribution (``make
review-noise``, the noise_devices bench at tt and ff_hot, codes 0, 16 and 31).
This run uses the schematic of every cell, because the extracted devices lose
the names that the breakdown groups by. The limit is 120 uV, and the plan's
15 % margin asks for 102 uV. The trim line is the ladder and the switch tree
together, and the buffer line is the whole buffer.

.. list-table::
   :header-rows: 1

   * - Corner, code
     - Total (uV)
     - Amplifier (uV)
     - pnp array (uV)
     - Q1, both units (uV)
     - Core resistors and trim (uV)
     - Trim ladder and tree (uV)
     - Buffer (uV)
   * - tt, 0
     - 77.2
     - 47.4
     - 37.5
     - 31.2
     - 45.4
     - 19.3
     - 14.9
   * - tt, 16
     - 82.6
     - 50.0
     - 39.2
     - 32.5
     - 50.5
     - 26.1
     - 14.8
   * - tt, 31
     - 84.9
     - 52.5
     - 40.7
     - 33.7
     - 50.6
     - 22.1
     - 14.7
   * - ff_hot, 0
     - 89.2
     - 59.6
     - 37.5
     - 31.5
     - 51.4
     - 23.3
     - 17.9
   * - ff_hot, 16
     - 95.3
     - 62.8
     - 39.3
     - 32.9
     - 57.0
     - 30.3
     - 17.6
   * - ff_hot, 31
     - 97.9
     - 65.7
     - 40.9
     - 34.2
     - 57.1
     - 25.6
     - 17.5

The same run splits each block and each family of like-named devices by kind
(white or flicker) and by band, which sets the budget of the filtered tap.
At tt, code 16, in uV:

.. list-table::
   :header-rows: 1

   * - Block or family
     - White
     - Flicker
     - 10 Hz to 1 kHz
     - 1 kHz to 10 kHz
     - 10 kHz to 100 kHz
   * - xres
     - 50.55
     - 0.00
     - 5.04
     - 15.19
     - 47.94
   * - xamp
     - 46.35
     - 18.85
     - 16.04
     - 16.04
     - 44.60
   * - xpnp
     - 11.62
     - 37.43
     - 26.51
     - 19.05
     - 21.70
   * - xbuf
     - 14.13
     - 4.25
     - 3.69
     - 4.63
     - 13.52
   * - xbias
     - 2.84
     - 2.73
     - 0.27
     - 0.35
     - 3.91
   * - xamp.xm*
     - 46.30
     - 18.55
     - 16.03
     - 16.03
     - 44.43
   * - xpnp.xqa*
     - 8.88
     - 31.28
     - 22.14
     - 15.87
     - 17.74
   * - xpnp.xqb*
     - 7.50
     - 20.57
     - 14.57
     - 10.53
     - 12.49
   * - xres.xrab*
     - 21.79
     - 0.00
     - 2.17
     - 6.55
     - 20.66
   * - xres.xmp*
     - 20.32
     - 0.00
     - 2.03
     - 6.11
     - 19.28
   * - xres.xrbb*
     - 19.62
     - 0.00
     - 1.96
     - 5.90
     - 18.61
   * - xres.xrb*
     - 18.67
     - 0.00
     - 1.86
     - 5.62
     - 17.71
   * - xres.xrl*
     - 16.40
     - 0.00
     - 1.64
     - 4.93
     - 15.56
   * - xres.xr*
     - 15.24
     - 0.00
     - 1.52
     - 4.58
     - 14.46
   * - xres.xrd*
     - 14.38
     - 0.00
     - 1.43
     - 4.30
     - 13.64
   * - xres.xra*
     - 14.35
     - 0.00
     - 1.43
     - 4.32
     - 13.61
   * - xbuf.xm*
     - 11.54
     - 4.24
     - 3.60
     - 3.93
     - 11.07
   * - xbuf.xrf*
     - 8.00
     - 0.00
     - 0.80
     - 2.40
     - 7.59

Of the 82.6 uV at tt, 70.5 uV lies between 10 kHz and 100 kHz, almost all of
it white noise of the core resistors with the switch tree (47.9 uV) and the
amplifier's input pair and mirror (44.4 uV). Below 10 kHz the flicker of the
pnp array (Q1 31.3 uV, Q2 20.6 uV over the whole band) and of the amplifier
(18.6 uV) leads. A filter whose corner lies near 10 kHz leaves the flicker
terms, about 42 uV, against the 38 uV line of the plan's noise budget.

The worst case of the crossings for noise is 107.0 uV, at ff with resistors
high, 125 C, 1.98 V, code 31, under the 120 uV limit but over the 102 uV of
the plan's margin, as before the repairs (107.1 uV).

The crossings are listed in Crossings, each with its limit, from the crossing
runs named in the Sixth review. All 420 figures meet their limits, the
start-up events and the overload bench among them. The three crossings that
missed before give the buffer's margin 60.3 deg and its least PSRR 16.2 dB at
ss, 1.62 V, -40 C with passives low, 0.50 mV of load regulation at ff, 1.98 V,
125 C with passives high, and 45.06 dB of PSRR at 1 kHz at fs, 1.62 V, 125 C.

R2, the model at five codes (``make review-model``, the model bench at each
corner with the whole reference swept at codes 0, 8, 16, 24 and 31). Each
figure is the largest difference in mV between the model and the transistors
from -40 C to 125 C on the 1.2 V range. The limit is 1.5 mV. The sweeps of
the whole reference now start from the trim search's seeds, because from 0 V
they fell back to a transient operating point on the second cut.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0
     - Code 8
     - Code 16
     - Code 24
     - Code 31
     - Search's code, model's code
   * - tt
     - 0.18
     - 0.24
     - 0.22
     - 0.31
     - 0.23
     - 17, 17
   * - ss_cold
     - 0.22
     - 0.26
     - 0.26
     - 0.33
     - 0.25
     - 18, 18
   * - ff_hot
     - 0.12
     - 0.21
     - 0.17
     - 0.26
     - 0.21
     - 17, 17
   * - ss_hot
     - 0.20
     - 0.25
     - 0.24
     - 0.32
     - 0.24
     - 15, 16

At ss_hot the model chooses one code above the search (16 against 15).

R6, core loop phase margin (``make review-stab``, stab_amp at codes 0, 16 and
31 at each corner). The limit is 55 degrees.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0 (deg)
     - Code 16 (deg)
     - Code 31 (deg)
     - Crossover at code 16
   * - tt
     - 85.7
     - 85.8
     - 87.0
     - 578 kHz
   * - ss_cold
     - 95.8
     - 96.3
     - 97.7
     - 627 kHz
   * - ff_hot
     - 76.2
     - 76.4
     - 77.7
     - 536 kHz
   * - ss_hot
     - 76.8
     - 77.4
     - 78.7
     - 547 kHz

The least margin is at code 0 at every corner, by at most 1.6 deg, and it is
at least 76.2 deg (ff_hot), against 75.2 deg on the first cut (ss_hot, code
16).

R7, enable level (``make review-enable``, func at ff_hot with EN at 0.8·VDD
and at VDD). The 1.2 V range output reads 1.1958 V in both runs, so the shift
is under 0.1 mV, the resolution that the bench prints, and VOUT with EN low is
0.37 mV in both.

T5, untrimmed spread by block on the first cut of the output path (``make
review-spread`` with 60 fixed-seed samples at each corner, before the second cut). The bench takes the 1.2 V output at code
16 and 27 C with mismatch in every block, and then with mismatch in one block
alone. The first circuit's row is the same bench run once on the first
circuit's schematic at tt, with the bench copied into a checkout of that
commit (67cd3e0). Each figure is the sigma at the output in mV.

.. list-table::
   :header-rows: 1

   * - Circuit, corner
     - All blocks
     - pnp array
     - Core resistors
     - Error amplifier
     - Buffer
     - Start-up
   * - first circuit, tt
     - 10.2
     - 0.78
     - 9.6
     - 4.84
     - 1.17
     - 0
   * - reworked, tt
     - 5.64
     - 0.52
     - 2.88
     - 4.49
     - 1.00
     - 0
   * - reworked, ss_cold
     - 5.75
     - 0.47
     - 2.86
     - 4.62
     - 1.04
     - 0
   * - reworked, ff_hot
     - 5.54
     - 0.57
     - 2.92
     - 4.37
     - 0.95
     - 0
   * - reworked, ss_hot
     - 5.72
     - 0.48
     - 2.92
     - 4.56
     - 1.00
     - 0

The blocks' shares add in power to within 7 % of the whole. The largest
share is now the error amplifier's. A design run that left the mismatch on in
one group of the amplifier's devices at a time (30 samples at tt, a plain
ngspice deck that is not kept) gave 3.8 mV for the input pair and 3.6 mV for
the mirror load. The sigma of 5.75 mV (0.48 %) puts the narrowest
span over mismatch in the CI run, +3.145 % at ss_cold (sample 3), at 6.5 sigma, against the 4 sigma asked for.

T6, spread by block on the repaired second cut (``make review-spread`` at
commit 0d6b565, the spread bench over 30 fixed-seed samples at each
corner). The bench solves the 1.2 V output at code 16 from
-40 C to 125 C with the trim search's seeds, with mismatch in every block and
then in one block alone, and trims each curve at 27 C to the nominal output
along the PTAT shape of a code step, the shape that the trim search predicts
with. Each figure is a sigma over the samples: of the untrimmed output at
27 C in mV, and of the box TC after that trim in ppm/C. The start-up and the
bias add under 0.1 ppm/C and 0.03 mV and are left out.

.. list-table::
   :header-rows: 1

   * - Corner
     - Output, all (mV)
     - pnp (mV)
     - Resistors (mV)
     - Amplifier (mV)
     - Buffer (mV)
     - TC, all (ppm/C)
     - pnp (ppm/C)
     - Resistors (ppm/C)
     - Amplifier (ppm/C)
     - Buffer (ppm/C)
   * - tt
     - 5.44
     - 0.47
     - 3.05
     - 4.18
     - 0.95
     - 5.75
     - 4.09
     - 1.17
     - 5.60
     - 1.61
   * - ss_cold
     - 5.51
     - 0.44
     - 3.03
     - 4.27
     - 0.98
     - 7.28
     - 4.73
     - 1.21
     - 7.05
     - 1.72
   * - ff_hot
     - 5.38
     - 0.52
     - 3.09
     - 4.11
     - 0.91
     - 4.30
     - 3.24
     - 0.97
     - 4.35
     - 1.77
   * - ss_hot
     - 5.51
     - 0.44
     - 3.09
     - 4.24
     - 0.96
     - 3.81
     - 2.34
     - 0.78
     - 4.06
     - 1.28

The amplifier still carries most of the trimmed TC spread (4.1 to 7.1 ppm/C),
while its untrimmed TC moves by a sigma of only 0.3 to 0.6 ppm/C, so its
offset stays nearly constant in temperature and the trim turns it into slope
(H5). Its share fell from 8.99 ppm/C to 7.05 ppm/C at ss_cold with the longer
mirror, and its untrimmed sigma at the output from 5.2 mV to 4.3 mV. The pnp
array changes the TC by 2.3 to 4.7 ppm/C whether trimmed or not, and the
resistors' error is trimmed out to about 1 ppm/C. Over the CI run's samples the
trim search's TC after trim is at most 32.3 ppm/C.
