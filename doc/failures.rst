Design failures
===============

Each failure met while the design was built is kept here with its cause and
its fix, so that the same slip is not made twice. The figures in the table come
from the design runs made while each block was sized, plain ngspice decks and
``signoff sim`` runs of single benches that are not kept in the project, unless
a row names its run. The figures of the finished design are those of the CI run
in the README.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - The noise bench stopped with "Too many iterations without
       convergence" and no noise plot.
     - The supply source that the .noise analysis names as its input had no
       AC value, so ngspice gave up on the analysis after its operating
       point.
     - The noise deck gives the supply source ``ac 1``. The output noise
       does not depend on it.
   * - The first core had its TC optimum at code 13 to 14 instead of 16.
     - R2 had been set with an ideal amplifier and no ladder. The ladder, the switch tree and the real amplifier move the zero-TC point.
     - R2 was lengthened from 10.42 um to 10.57 um with the whole core in place, which puts the optimum back at code 16.
   * - With pfet_01v8 mirror and output devices, the error amplifier's input pair had 0.13 V of drain-source voltage at tt.
     - The regular PMOS has a threshold near 1.03 V at L = 2 um, so the kick node sat at 0.51 V.
     - The load, output and replica devices are pfet_01v8_lvt, which gives the pair 0.32 V at ss_cold.
   * - ngspice stopped on the trim tree's PMOS switches with no model found.
     - pfet_01v8_lvt has no model bin at L = 0.15 um.
     - The tree's PMOS switches use L = 0.35 um.
   * - The switch tree measured 11.7 kOhm at ss_cold.
     - At 0.93 V the LVT NMOS is off by body effect, and the PMOS threshold with its body at VDD is 0.72 V.
     - The tree's PMOS was widened to 40 um, which gives 2.4 kOhm.
   * - The core loop lost about 24 degrees to the lag between its two inputs.
     - A 22 um square balance capacitor at the non-inverting gate did not match the RC of the tap, ladder and tree at the inverting gate.
     - A 73 um square capacitor balances the two inputs at code 16.
   * - The first error amplifier gave 123 uV of output noise at tt.
     - A 10 uA tail and small loads left the pair's thermal noise and the load flicker too high at a gain of about 13.
     - A 40 uA tail and larger long-channel loads give 93 uV at tt and 103 uV at ff_hot.
   * - Mixed finger widths in the load, output and replica PMOS gave 1 to 3 mV of systematic vbg shift and a 6 uA nbias.
     - Devices with other finger widths do not match in threshold and current density.
     - All three use the same 3 um finger at L = 4 um, and the replica is a quarter of the load.
   * - A failed measure in a deck went unnoticed.
     - ngspice prints that a measure failed but leaves its vector untouched, so a test on the vector's length passes.
     - Each measured vector starts at an impossible value, and the deck quits when it is still there.
   * - A temperature sweep that stops early could be judged as a whole one.
     - The sweep's vectors are simply shorter.
     - core_sweep and the trim search check the length of every sweep.
   * - A regular pfet_01v8 mirror in the buffer left its input pair no headroom at 1.62 V.
     - The mirror needs 1.24 V of source-gate voltage at ss_cold.
     - The buffer's mirror and output devices are pfet_01v8_lvt.
   * - The buffer's phase margin fell from 74 to 64 degrees with the real core in place of an ideal vin.
     - The 55 kOhm source impedance of the vtap divider lets the pair's gate capacitance move vin inside the loop.
     - A 2.1 pF MIM capacitor from vin to vss holds vtap, and the margin is back to 73 degrees at tt.
   * - The start-up's kick device leaked 116 pA at ff_hot and moved vbg by 0.4 mV.
     - Its gate sat at 0.1 V, driven straight from the detector node.
     - Two inverters drive the kick gate to vss in operation, and the device is W = 0.42 um, L = 4 um (15 pA, 1 uV on vbg).
   * - The start-up did nothing during the supply ramp.
     - A regular-threshold PMOS charger does not conduct below about 1.1 V of supply.
     - The charger is a chain of pfet_01v8_lvt devices.
   * - The start-up's detector tripped at 0.53 to 0.65 V, below Vbe at 125 C.
     - A short sense device has too much current for its weak charger.
     - A long sense device (W = 0.42 um, L = 12 um) trips at 0.81 to 0.84 V.
   * - The buffer's offset was 1.4 mV sigma at its input.
     - A res_high_po_0p69 feedback string and a small mirror dominated the mismatch.
     - A res_high_po_2p85 string and a W = 20 um, L = 4 um mirror give 0.79 mV, with the nulling resistor lengthened to keep the margin.
   * - Every operating point of the whole reference fell back to gmin stepping, and the first trim search took 60 s.
     - Newton's method does not converge from the previous point, even at 0.5 C steps. A run with an ideal buffer needs four times fewer iterations, so the buffer holds the node that stops it.
     - The trim search sets ``option noopiter`` and sweeps codes 0 and 31 at 15 C steps, which brings it to 29 s at tt. The node itself is not found yet.
   * - A stand-in core with an ideal amplifier converged without error to vbg = -0.78 V.
     - A bandgap has more than one operating point, and the solver reports none of them as a failure.
     - The trim search warns when any 27 C output lies more than 10 % from nominal, and every deck checks its operating point before it measures.
   * - A failed operating point left the previous plot current, so later prints wrote stale values.
     - ngspice keeps the last plot when an analysis fails.
     - The trim search destroys every plot before each analysis and quits when no new plot appears.
   * - The published inflection formula put the inflection above 500 C.
     - The inflection in Explicit Characterization of Bandgap References (section III, equation 36) drops the -1 of dV/dT = b + c(ln(T0/T) - 1).
     - The curvature fit uses T_INF = T0·exp(b/c - 1), and a test checks it.
   * - A trim code given to a bench had no effect, and every run used code 16.
     - The shared pin include set its own default for the code parameter after the deck's, and ngspice keeps the last definition.
     - The include sets no default, and each deck defines the code before it includes the pin drive.
   * - The buffer benches could not use the range and supply parameters inside their control blocks.
     - ngspice does not expand ``{param}`` inside .control.
     - The benches read the range from v(range) and the supply from v(vdd) after the analysis.
   * - PSRR at 1 kHz fell to 42.9 dB at ss_hot and to 35.9 dB there at code 31.
     - The output device (W = 54 um, L = 4 um) carried 72 uA with 0.35 V across it at 1.62 V and 125 C, against a Vdsat of 0.48 V, so it worked in triode and the core loop gain fell to 36 dB. The tail units (W = 2 um, L = 2 um) were in triode too.
     - The output device has 52 fingers at L = 2 um (Vdsat 0.27 V at ss_hot, code 31), its replica keeps its finger width, and the tail and bias units are 10 um wide.
   * - The untrimmed output had a sigma of 0.90 % over 40 samples at tt, 9.1 mV of it from the core resistors.
     - Every res_high_po_1p41 unit carries a contact head of 221 Ohm with 5.3 % mismatch, as much as its body's, and the R1 lower units, the R1 upper units and R2 each took about a third.
     - The R1 pair, the segment and R2 use res_high_po_5p73 units (head 59 Ohm), which cut the resistors' share to 2.9 mV at every corner (``make review-spread``).
   * - With the mirror load at L = 2 um, the error amplifier's offset at the output grew from 4.9 mV to 7.5 mV.
     - At the low current density that the output device needs, the load worked near weak inversion, and its gm rose to half of the pair's.
     - The load has 56 fingers at L = 4 um, at the same W/L as before, which halves its share. The output device stays at L = 2 um, and its systematic shift was 1.3 mV at the output in the design run.
   * - The trim steps grew from 2.2 mV at code 0 to 2.9 mV at code 31, and the span at code 0 was under 3.1 %.
     - Moving the tap changes the ratio r of the branch currents, and the output follows r through the term (r - 1)·R1, which bends the curve upwards.
     - The ladder units shorten from 1.08 um to 0.52 um along the codes, which gives steps of 2.53 mV to 2.63 mV at the four corners in the CI run of commit 2f66b2d.
   * - The noise reached 117 uV at ff with resistors high, 125 C, 1.98 V, code 31.
     - Q1's base-current flicker noise, the pair's thermal noise and the lower R1 units each took about a fifth, at 20 uA a branch and a 40 uA tail.
     - The branches carry 30 uA, the tail 70 uA, and Q1 and Q2 are 2 and 16 units, which gives 98.5 uV there (``make crossings``, core extracted).
   * - The supply current reached 194 uA at tt after the noise fixes.
     - The core, the tail and the buffer had all grown, against the 200 uA limit.
     - The buffer's sink has four 5 uA units instead of seven, and its feedback string draws 5 uA, which gives 185.2 uA in the CI run of commit 2f66b2d.
   * - The core loop crossed unity at 6 MHz with 30 degrees of margin at ss_cold.
     - The nulling resistor put its zero near 2 MHz, close to crossover, so the loop gain stayed near 0 dB for a decade and crossed where the input and mirror poles act.
     - The nulling resistor went from L = 80 um to L = 20 um and the Miller capacitor from 38 um to 66 um square, which gives 75 to 94 degrees over the corners and codes 0, 16 and 31 (``make review-stab``), and at least 16 dB of gain margin in the design run that chose these values.
   * - The buffer's phase margin fell to 45 degrees at ss_hot with the smaller sink.
     - The output pole, gm of the output device over the 10 pF load, moved down with the current.
     - The Miller capacitor went from 55 um to 65 um square and the nulling resistor from L = 16 um to L = 24 um, which gives 67.7 to 87.6 degrees in the CI run of commit 2f66b2d.
   * - Removing the estimated wire loads from the error amplifier renamed the mirror node to net1.
     - The node's only label sat on the wire load's pin.
     - A label on the mirror wire keeps the name, which the probes use.
   * - Magic exited 0 after a failed command in a layout script and wrote a GDS all the same.
     - Magic goes on after most errors in batch mode.
     - The build rule removes the GDS first, insists on it after, and fails on a log that reports an error.
   * - A row with samples judged only the mismatch samples, so the trim rows with samples would have left ss_hot unjudged.
     - signoff runs a sampled row on its samples alone.
     - The trim rows stay at every corner without samples, and rows of the same name with _mismatch judge the 30 samples.
   * - Magic's full rules refused the 0.5 um res_high_po units of the segment copy and the ladder end (P+ poly.1a), while KLayout's deck passed them.
     - The kit's generator draws the body 0.16 um shorter than its length, and Magic wants a body of at least 0.35 um.
     - No resistor unit is shorter than 0.52 um, and the ladder shortens from 1.08 um to 0.52 um.
   * - Magic's generator clamped the 66 um and 73 um MIM capacitors to 30 um and only said so on stderr, which the build did not read.
     - The generator's check limits a MIM side to 30 um, although neither DRC deck has such a rule.
     - The error amplifier's layout script makes the two capacitors with ``magic::gencell_makecell``, which skips that check, and LVS compares their sizes.
   * - A layout script broke the kit's device generators with "wrong # args", and Magic still wrote a GDS.
     - A Tcl procedure named ``switch`` replaced the Tcl built-in that the generators use.
     - The procedure was renamed. ``grid``, ``snap`` and ``drop`` are Magic commands and must not be used as names either.
   * - A via centred on a half-grid point came out without its cut ("no room for contacts").
     - The via's box snapped to 0.255 um, under the cut's size with its enclosure.
     - Centre points are rounded to the 5 nm grid before the half widths are added.
   * - The trim search took 222 s a sample with the core extracted, which put the spec check of a whole signoff run at 37 minutes on 8 cores.
     - Every DC point of the reference needs gmin stepping, and the extracted core has every finger and dummy as its own device, which made a point 3.5 times slower.
     - The search sweeps at 15 C steps, predicts every code's curve from the middle code's by its PTAT offset, and takes the 0.9 V range from the ratio of the ranges except at the codes that it checks, which brings it to about 90 s.
   * - The planted swapped-input fault ran the func bench for over 14 minutes with the core extracted and was stopped.
     - With its inputs exchanged the core latches, and the start-up keeps kicking it, so the transient crawls.
     - The fault is aimed at the psrr row, where the latched core gives 2 to 3 dB in a few seconds.
   * - The swapped-input fault was not caught by the psrr row with the core extracted: at ss_hot on the 1.2 V range the latched core settled at 0.63 V, and the PSRR deck refused that operating point as a zero-current state.
     - The deck refused any output under 0.8 V, although the zero-current state leaves vout within millivolts of vss.
     - The deck refuses an output under 0.3 V, and the latched core gives 2 to 9 dB of PSRR at every corner.
   * - The model bench's noise runs of the core and of the buffer stopped with "noise simulation(s) aborted", the same slip as the noise bench's first failure above.
     - The probe sources that the .noise analyses name as their inputs (vos in the core deck, vin in the buffer deck) had no AC value.
     - Both probes carry ``ac 1``. The bench also takes the spectrum from the plot before the integrated one, because ngspice numbers the noise plots after the analyses that ran before.
   * - The noise bench gave no figure once the whole configuration used the KLU solver.
     - ngspice 45 has no noise analysis with KLU.
     - Only the decks without a noise run choose KLU in their own control section: the trim search, and the model bench after its core noise run. The trim search's figures at tt are the same to six digits, and its points take about half the time.
   * - The core's PSRR stopped near 47 dB at 10 kHz whatever the amplifier did.
     - The trim tree's PMOS switches had their n-wells and gate drivers on VDD, so supply ripple reached the ladder through the well and gate capacitance.
     - The tree has its own rail, vtree, taken from vbg in the top, so that nothing of the tree sees VDD.
   * - The error amplifier's Miller capacitor held the output device's gate to vbg at high frequency, so the device's current followed the supply.
     - The capacitor ran from vbg to kick, the gate of the output device.
     - The capacitor runs from vbg into c1, the source of the NMOS cascode MC1 (indirect compensation), and kick is left to follow VDD through the mirror.
   * - A PMOS cascode on the amplifier's mirror left the output device no headroom at code 31 with a 1.62 V supply.
     - The cascoded mirror takes about 0.3 V more of VDD than a plain one, and vbg leaves only 0.36 V above it at ss_hot.
     - Only the pair's drains are cascoded, with NMOS lvt devices (MC1, MC2), and the mirror stays plain.
   * - The trim search failed on the second-cut core with "Transient op started", after 156 s of CPU, at the -40 C point of the middle code's sweep.
     - Newton stalls on the pnp emitters. It raises a junction voltage only in small limited steps, so it cannot bring e1 and e8 from 0 V, or from their 27 C values, up to their Vbe at -40 C, and gmin stepping then fails at the search's tolerance.
     - The search solves the middle code once and starts every later point from that solution by .nodeset, with the emitters set to their Vbe predicted at -40 C and the core string's nodes left free. Every point at tt then converges by Newton, and a search takes 17 s to 23 s of CPU.
   * - The search's temperature curves wobbled by up to 0.5 mV from point to point at code 31.
     - Near this core Newton converges slowly, so a point that meets the default tolerance (reltol 1e-4) can still be 0.1 mV to 0.5 mV from the solution.
     - The search tightens reltol to 1e-7 for every point that gives a figure. A run at 1e-6 moved points by up to 0.5 uV against it.
   * - The buffer's first cascode compensation left only 18 to 55 degrees of phase margin.
     - vcas was a diode on the pair's tail, so the input's common mode reached c1 and fed through Cc into x.
     - vcas is taken up from VSS through a regular and an lvt nfet diode, fed with 1 uA.
   * - The buffer's loop gain came back above 0 dB near 20 MHz.
     - The cascode's gm was about equal to the pair's, so the non-dominant pair of poles peaked. A gain booster on c1 and a series RC on x made it worse.
     - The pair was cut to W/L 12.5 (W 50 um, L 4 um, the same area), and the mirror was slowed (L 6 um), so that only half of the signal reaches x above the crossover.
   * - The buffer's cascode MC1 was in triode at ss_cold.
     - The first vcas stack (two W 1 um, L 4 um diodes) gave 1.51 V at -40 C, with x at 0.86 V.
     - The stack's diodes are W 4 um, L 2 um, which gives 1.30 V at ss_cold and 1.03 V at ff_hot.
   * - load_dc was 5.5 mV at ff_hot with 20 uA pushed into the output.
     - A strong output device (W 60 um, L 1 um) left x within 0.25 V of VDD, so M4 left saturation when the output device had to turn down.
     - M5 was cut to W 24 um, and the mirror widened to W 40 um for a lower Vdsat.
   * - The buffer with its string gave 17.8 uV of noise after the first change.
     - The string of nine 25.5 kOhm units alone gave 13.8 uV.
     - The unit was cut to 8.5 kOhm. The string now carries the current that a fourth sink unit would, so the noise fell to 14.6 uV with no added supply current.
   * - stab_buf_codes refused its operating point at ff_hot, code 0 (VOUT 5.1 % under nominal).
     - The deck judged every code against the nominal of code 16, while code 0 lies 3.4 % lower by design.
     - The deck judges the output against the value expected at its code, 0.21 % of nominal a code from code 16.
   * - With the nodesets of one run, 24 of the 30 tt samples still failed on the sweep of a code other than 16, and the nominal search failed at ss_hot, all with transient operating points at -40 C.
     - Starting at -40 C, Newton also needs the switch tree's nodes near their own code's values, and a nodeset taken at code 16 holds them on the wrong path.
     - Each sweep runs in its own ngspice run, with nodesets from its own code's 27 C solution for the tree and from the middle code's -40 C solution for the rest. A check point at 27 C in each run must repeat the first run's value within 0.1 uV, which shows that the mismatch draw is the same.
   * - 18 of the 90 samples at ss_cold and ss_hot failed at the search's first point, solved from 0 V, and 4 at the middle code's -40 C point, with transient operating points.
     - Gmin stepping from 0 V fails at these samples even at the default tolerance.
     - A sample takes its first point from the same corner without mismatch, and a seed that still fails is solved by a transient with the supply ramped over 10 us, which is accepted only as a seed and only when vbg regulates.
   * - The trim and accuracy rows over mismatch were judged at tt alone, although the specification asks for 30 samples at every corner.
     - signoff runs a row with samples and no corners at the typical corner alone, and the specification's sample rows list no corners.
     - The project's own rows with ``_corners`` judge the same figures over the same samples at all four corners, and the project's trim rows over mismatch list all four corners.
   * - With the cascoded error amplifier, the core did not start at ss_cold.
     - The cascodes' gate vcas depended on the amplifier's own current, which is zero until the core starts.
     - vcas is fed 1 uA through MR from the flat bias (gate pflat) into a long, narrow diode on the pair's tail (MCB). This note and the next were written from the schematic as it stands, because the runs that found them are not kept.
   * - The error amplifier's pair M1 went into triode where vcas was low.
     - vcas left too little drain-source voltage for the pair.
     - vcas is a diode on the tail (MCB), so it stays one Vgs above the tail, and the cascodes are lvt.
   * - ``make review-model`` stopped at the first sweep of the whole reference (code 0) with "Transient op started".
     - Its sweeps at codes 0, 8, 16, 24 and 31 still started every point from 0 V, which the second cut's core and buffer do not survive.
     - The review sweeps take their seeds as the trim search does: the start point, each code's own 27 C solution for the tree, and the middle code's -40 C point for the rest. The run at tt then converges, and the model lies within 0.18 mV of the transistors at every code.
   * - The first spread bench over temperature fell back to a transient operating point, and one of its sweeps settled at 1.273 V where the output is 1.2 V.
     - A temperature sweep in ngspice solves its first point from 0 V, so it met the same stall of Newton on the emitters and the switch tree as the trim search, and gmin stepping found a false solution.
     - The spread bench solves each block's curve with the trim search's seeds, and refuses a curve whose 27 C output lies more than 2 % from nominal.
   * - VOUT reached 1.83 V when EN rose on a live supply at ff_hot, and 1.59 V on the 10 us ramp at ss_cold, while the start-up row passed.
     - The start-up pulled kick to VSS, so M7 drove vbg far above its value before the amplifier's tail and the flat bias were up, and the buffer's output device sourced into VOUT before its own loop held. The start-up row measured only the settling time.
     - The tail has a start unit from nbias (M5f), the kick is bounded to about 40 % of M7's current, and the buffer holds x at VDD and VOUT at VSS until its own bias is up. A row of its own, startup_overshoot, holds every start to 5 %.
   * - An nfet_01v8 of W 0.42 um and L 20 um in the start-up made the operating point fail at ss, -40 C, with both gmin and source stepping.
     - The long, narrow device sits at the edge of the model's range there.
     - The start-up's long devices are L 4 um or shorter.
   * - A chain of weak nfets as the kick's current source varied 15 times between ss_cold and ff_hot (0.2 uA to 3 uA).
     - Its current followed the threshold of a device in weak inversion.
     - The kick current runs through ten res_high_po units (about 0.5 MOhm), with its switch MK at the foot of the string, because a switch at the top starved with its source about 1 V up.
   * - M5f alone did not stop vbg's overshoot.
     - The amplifier's cascode bias vcas comes from pflat, which waits for kg_bias, and a fast vbg edge coupled through Cc lifted c1 and turned MC1 off.
     - The kick is bounded, so that vbg settles at 0.69 V to 0.95 V with the kick alone and can never be driven past its value.
   * - The return from a supply dip drove vbg 4.3 % over at ss_hot and 6.7 % at fs, 1.62 V, 125 C.
     - M7 wound up into triode while the supply was low, and the loop took time to bring kick back.
     - MKA, an lvt diode from vbg to kick (W 2 um, L 4 um), clamps kick one threshold below vbg. It is off in operation, moves vbg by 8 uV at ff_hot, and costs about 3 dB of PSRR at code 31 at ss_hot. A regular-Vt clamp engaged about 0.2 V too late, and an lvt one at L 1 um leaked 76 uV into vbg.
   * - The first class-AB sink rang at 19 MHz after a load step (140 mV peak to peak at ff, 1.98 V, 125 C, passives high) while stab_buf read 75 deg.
     - The sink path's gain and its pole at z sat inside the inner loop through Cc (VOUT, Cc, c1, x), which the break at fb in stab_buf does not see. A feed-forward capacitor from x to z made it worse, and wider sinks (W 8 um and 12 um) rang again.
     - CD (1.3 pF) across RD under the z diode shorts RD above about 2 MHz, and the sink stays W 4 um. The load bench's settling time, a transient, is the check that sees this loop.
   * - A ready detector of the buffer read ready below about 1 V of supply, and M5 drove VOUT to 0.35 V with vtap at 0.02 V.
     - It was loaded by a regular-Vt PMOS whose threshold is near 1 V at ss_cold.
     - The ready node is a capacitor (CRY) charged by a copy of the buffer's bias, so it rises only once that bias flows.
   * - Releasing the buffer's x at once gave 1.43 V at VOUT at ss_cold.
     - Under indirect compensation Cc's current only turns MC1 off while the output slews, and x rises again only through the slow L 6 um mirror.
     - x is released over about 1 us, and VOUT is held at VSS until the buffer is ready, because charging c1 from the held x coupled up to 40 mV into VOUT through Cc.
   * - A vcas that follows VDD dropped psrr_100k to 28.0 dB, the PSRR floor to 5.0 dB and the supply step to 39 mV.
     - Supply ripple on vcas reached c1 and entered x through Cc.
     - vcas is filtered (0.1 uA into 5 pF), and CC2, a twin of Cc from c2 through 100 kOhm (R2), cancels at x the ripple current that Cc draws from c1. A bare twin capacitor cost 6 to 8 deg of margin.
   * - The overload bench's DC sweep to 200 uA did not finish.
     - Beyond regulation it needed gmin and source stepping at every point.
     - Slow transient ramps at 2 uA/us take the largest load, within 0.14 mV of held values.
   * - A 440 um by 5 um amplifier mirror met PSRR at fs, 1.62 V, 125 C, but raised the systematic offset to 0.72 mV hot and the trimmed TC to 24.4 ppm/C at ff_hot (schematic).
     - With a lower W/L the mirror's Vsg fell below M7's, so M3 and M4 no longer saw the same drain-source voltage.
     - The mirror keeps W/L 42 and takes its gain from its length: W 336 um, L 8 um.
   * - A regular-Vt amplifier mirror put the cascodes in triode at fs, 1.62 V, 125 C, and at ss_cold the reference settled in a wrong state drawing 361 uA.
     - The regular PMOS threshold takes too much of the supply above the mirror node.
     - The mirror stays lvt.
   * - The same W/L gave 47.4 dB with 5 um fingers and 48.2 dB with 10 um fingers.
     - The kit's models are binned by the width of one finger.
     - Devices are sized with the finger width that is drawn.
   * - LVS of the redrawn amplifier reported nbias shorted to ntail.
     - The tail row's device call kept a literal finger count after the row's variable changed, so the strips were misplaced.
     - The call takes the row's variable.
   * - The locked start-up row gave -0.84 us at ff_hot with the core extracted, and 0.011 us on the schematic, which signoff refuses as a figure met only by being negative or as one that lacks its unit's prefix.
     - With the repaired start, the output settles before the 10 us ramp ends at some corners, and the deck timed the settling from the ramp's end.
     - The deck gives 0 us to an output already within 0.1 % when the ramp ends, and the bench lists its figure as printed.
   * - The swapped-input fault was no longer caught (signoff run at commit 34dac8d).
     - With the bounded kick the faulty core sits dead, with VOUT at 0.09 V at ss_cold, where the PSRR deck refused the run, and a run that gives no value does not count as a row that fails. The deck also measured the rejection of any output above 0.3 V, however far from its value.
     - The PSRR deck writes its operating point, and the post step claims no rejection (0 dB) for an output more than 5 % from the value expected at its code. The fault fails the psrr row at every corner (signoff run at commit 0d6b565).
   * - The first crossing run of the start-up events reported their main figures as not printed.
     - signoff prints only the first figures of a run on its line, and the crossing script read that line.
     - The script reads every figure from each run's own logs.
   * - The function bench failed at ff, 1.98 V, -40 C with passives high with "a measure failed".
     - With EN low the output read -46 nV, and the deck took any negative measure for the start value of a failed one.
     - The deck treats only values below -0.5 V, near its start value of -1, as failed measures.
   * - A comparator that clamped kick against pflat during a supply dip kept the reference from starting at ss_cold.
     - pflat comes from kg_bias, which is not up at the start, so the clamp held kick while the core still needed the kick.
     - The clamp is MKA, a plain lvt diode from vbg to kick, which needs no bias. A clamp powered from a mirror of pflat worked too, but needed new ports on the amplifier and the start-up.
   * - With no capacitor on VOUT, 20 uA pushed in made the output ring at about 1.7 MHz, 146 mV peak to peak at ss_cold, for as long as it flowed (runs of the finding, not repeated here); with 10 pF it was quiet.
     - With current pushed in, the output PMOS is nearly off and the inner loop through Cc and the class-AB sink relies on the load capacitance. The buffer's stability bench breaks the loop at fb, which does not see that loop, and every load bench has 10 pF on VOUT.
     - No circuit change: the documents allow current pushed into VOUT only with 10 pF on it.
