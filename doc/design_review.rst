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
     - The TC search must run on the extracted netlists of the three drawn
       cells, and fail where one is missing. The core is not drawn yet, so
       both TC rows stay pending until that run passes.
     - not built yet (pending rows tc_1v2, tc_0v9 and tc_extracted)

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
