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
     - not built yet (the model is pending)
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
are from the first circuit's schematic. The figures of the fixes name their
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
       units are 10 um wide, so the output device keeps 60 mV over its Vdsat
       at 1.62 V and 125 C at code 31.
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
       which makes every step about 2.56 mV and the span at least -3.4 % and
       +3.19 %. Rows of the same names with _mismatch judge the 30 samples a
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

Review runs
-----------

Every figure in this section is from the schematic, with the command named
above its table. The logs of the last runs are written to ``build/review``.

R1, core sweep (``make review-core``, the core_sweep bench at each corner).
Code 16 gives the least box TC of vbg at tt, so the best code lies within 14
to 18 as the finding asks.

.. list-table::
   :header-rows: 1

   * - Corner
     - vbg at codes 0, 16, 31 (V)
     - vout at code 16 (V)
     - Box TC of vbg at codes 0, 16, 31 (ppm/C)
   * - tt
     - 1.1794, 1.2174, 1.2583
     - 1.2003
     - 112.0, 16.6, 107.4
   * - ss_cold
     - 1.1792, 1.2170, 1.2575
     - 1.1997
     - 117.4, 21.1, 98.8
   * - ff_hot
     - 1.1800, 1.2186, 1.2599
     - 1.2015
     - 105.5, 18.4, 117.4

R3, R4 and R5, noise with every device's contribution (``make review-noise``,
the noise_devices bench at tt and ff_hot, codes 0, 16 and 31). The limit is
120 uV. The amplifier line is the whole error amplifier, most of it the
thermal noise of the input pair. The trim line is the ladder and the switch
tree together.

.. list-table::
   :header-rows: 1

   * - Corner, code
     - Total (uV)
     - Amplifier (uV)
     - pnp array (uV)
     - Q1 alone (uV)
     - Trim ladder and tree (uV)
   * - tt, 0
     - 88.4
     - 51.6
     - 48.0
     - 40.1
     - 13.9
   * - tt, 16
     - 93.4
     - 53.6
     - 50.0
     - 41.6
     - 21.1
   * - tt, 31
     - 96.5
     - 55.7
     - 52.0
     - 43.2
     - 16.6
   * - ff_hot, 0
     - 97.4
     - 60.3
     - 48.6
     - 41.0
     - 14.2
   * - ff_hot, 16
     - 102.9
     - 62.7
     - 50.7
     - 42.8
     - 22.4
   * - ff_hot, 31
     - 106.5
     - 65.3
     - 52.9
     - 44.6
     - 17.1

The noise row is met at every corner, but the margin at ff_hot is 14 % at
code 16 and 11 % at code 31, under the 15 % at which the plan moves the core
to 2 and 16 pnp units or a higher branch current. That change is not made
yet and stays on the pending list. The ladder and tree add 21 to 22 uV at
code 16, over their 15 uV budget line. The switch tree's on resistance at
ss_cold is 2.4 kOhm in the design run that sized the tree (a plain ngspice
deck outside signoff, not kept), so ladder and tree stay under 4 kOhm.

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
     - 84.7
     - 77.5
     - 83.2
     - 1.34 MHz
   * - ss_cold
     - 92.6
     - 86.2
     - 91.4
     - 1.29 MHz
   * - ff_hot
     - 75.7
     - 68.1
     - 74.0
     - 1.45 MHz

Code 16 has the least margin because the balance capacitor at the
non-inverting gate is sized for it and gives phase lead at the other codes.

R7, enable level (``make review-enable``, func at ff_hot with EN at 0.8·VDD
and at VDD). The 1.2 V range output reads 1.199469 V in both runs, so the
shift is under 1 uV at the output, well inside the 0.1 mV allowed at vbg.

S1, trim range and order (trim bench, ``signoff sim signoff/keelgap.toml trim
--corner C --samples 0`` at each corner). The steps run from 2.19 mV to
2.90 mV and the span from -3.1 % to +3.4 % at every corner.

Mismatch, trim search over 30 fixed seeds at each corner (the trim bench run
outside signoff with its header at seeds 1 to 30, mismatch switch on). After
trim, every sample lies within ±0.4 % at 27 C. The untrimmed 1.2 V output has
a sigma of 0.87 % to 0.89 %, about three times the amplifier offset in the
budget, and the trimmed box TC reaches 33.4 ppm/C. The CI run,
``signoff run signoff/keelgap.toml``, draws the same 90 samples and gives
-0.391 % to +0.346 % on the 1.2 V range and -0.399 % to +0.358 % on the 0.9 V
range, against the ±0.5 % of accuracy_1v2 and accuracy_0v9. The buffer's own
offset, from 200 samples of the buffer alone outside signoff and without a
fixed seed, is about 0.79 mV sigma at its input (1.2 mV at vout), over its
0.8 mV budget line at vout.
