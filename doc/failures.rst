Design failures
===============

Each failure met while the design was built is kept here with its cause and
its fix, so that the same slip is not made twice. The figures in the table come
from the design runs made while each block was sized, plain ngspice decks and
``signoff sim`` runs of single benches that are not kept in the project. The
figures of the finished first cut are those of the CI run in the README.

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
