Keelgap datasheet
=================

Keelgap is a trimmed bandgap voltage reference for SKY130. You place it as the
reference of a data converter, a PLL or a memory on a mixed-signal chip. It
gives 1.2 V or 0.9 V on one pin, drives up to 10 pF, and runs from a
1.62 V to 1.98 V supply over -40 C to 125 C. A five-bit trim code sets the
output at 27 C, and one code serves both ranges.

Every figure in this datasheet names the run that made it and says whether it
comes from the transistors or from the model. Transistor figures are
simulated with the pnp array, the core resistors and the error amplifier
extracted from their layouts (capacitance only), and with the start-up, the
bias and the buffer as schematics with junction areas and estimated wire loads. Only SIGNOFF
PASS is signed off. The reference's configuration (``signoff/keelgap.toml``)
ends SIGNOFF PASS with the start-up, the bias and the buffer simulated from their
schematics, and the drawn core's configuration (``signoff/keelgap_core.toml``)
ends SIGNOFF OPEN, so the design as a whole is not signed off. What is not met
yet is listed at the end.

Block diagram
-------------

::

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

The core is an op-amp bandgap on a 1:8 pnp pair (two units of
pnp_05v5_W3p40L3p40 against sixteen), with 30 uA in each branch. It makes
vbg, about 1.22 V. The trim code moves the error amplifier's inverting input
along a ladder across a short segment of one R1, which changes the weight of
ΔVbe. A divider takes vtap, about 0.8 V, from vbg, and the buffer amplifies it
by 1.5 or 1.125 into VOUT. The start-up circuit kicks the core out of its
zero-current state and lets go once it senses that vbg has risen. The bias
cell, kg_bias, sets a current nearly flat in temperature from vtap across a
poly resistor, and feeds the error amplifier's tail, its cascode bias and the
buffer, so that only the core's own branches carry a PTAT current.

The error amplifier and the buffer are compensated through the source of a
cascode over their input pairs, not onto the gates of their output devices.
Those gates therefore follow VDD through their mirrors, so that supply ripple
up to the loops' crossover does not reach the output.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.62 V to 1.98 V
   * - vout
     - output
     - 1.2 V or 0.9 V, up to 10 pF
   * - en
     - input
     - high: on; low: every bias current off (leakage remains) and vout
       pulled to vss
   * - range
     - input
     - high: 1.2 V range (gain 1.5); low: 0.9 V range (gain 1.125)
   * - trim4 to trim0
     - input
     - binary trim code, trim4 the most significant bit; code 16 is the
       centre, and a higher code gives a higher output

A high input is at least 0.8·vdd and a low input at most 0.2·vdd. The pins
drive gates only. The SPICE top is ``spice/keelgap.spice``, with the pin
order ``vdd vss vout en range trim4 trim3 trim2 trim1 trim0``.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply
     - 1.62 V to 1.98 V
   * - Temperature
     - -40 C to 125 C
   * - Load on vout
     - up to 10 pF, and up to 20 uA drawn; current pushed in only with
       10 pF on vout
   * - Process corners simulated
     - tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, passives high),
       ff_hot (ff, 1.98 V, 125 C, passives low), ss_hot (ss, 1.62 V, 125 C,
       passives low)

Electrical characteristics
--------------------------

The figures below come from ``signoff run signoff/keelgap.toml -j 8`` at
commit 0d6b565. Each is the worst over the four corners, and over 30
fixed-seed mismatch samples at every corner where the row has samples. TC and
accuracy are after trim by the search's rule (see Trimming). The box TC is
read from a sweep at 15 C steps from -40 C to 125 C. Source "transistors"
means the whole reference with the core extracted, and "model" means the model
of error and noise described below.

.. list-table::
   :header-rows: 1
   :widths: 24 22 16 16 22

   * - Parameter
     - Conditions
     - Limit
     - Result
     - Source, where
   * - Output at code 16, 27 C
     - tt, 1.2 V range
     - 1.188 V to 1.212 V
     - 1.1988 V
     - transistors, tt
   * - Output at code 16
     - 1.2 V range
     - 1.164 V to 1.236 V
     - 1.1958 V to 1.1988 V
     - transistors, every corner
   * - Output at code 16
     - 0.9 V range
     - 0.873 V to 0.927 V
     - 0.8969 V worst
     - transistors, ff_hot
   * - TC after trim
     - 1.2 V range
     - at most 50 ppm/C
     - 19.3 ppm/C
     - transistors, ff_hot
   * - TC after trim
     - 0.9 V range
     - at most 50 ppm/C
     - 19.4 ppm/C
     - transistors, ff_hot
   * - TC after trim, over mismatch
     - 1.2 V range, 30 samples at every corner
     - at most 50 ppm/C
     - 32.3 ppm/C
     - transistors, ss_cold, sample 15
   * - Output error at 27 C after trim
     - 1.2 V range, 30 samples at every corner
     - within ±0.5 %
     - -0.381 %
     - transistors, ff_hot, sample 18
   * - Output error at 27 C after trim
     - 0.9 V range, 30 samples at every corner
     - within ±0.5 %
     - +0.395 %
     - transistors, ss_cold, sample 2
   * - Output noise, 10 Hz to 100 kHz
     - 1.2 V range, code 16
     - at most 120 uVrms
     - 95.2 uVrms
     - transistors, ff_hot
   * - PSRR at 1 kHz
     - code 16, both ranges
     - at least 45 dB
     - 63.1 dB
     - transistors, ss_hot, 1.2 V range
   * - PSRR at 1 kHz
     - codes 0 and 31, both ranges
     - at least 45 dB
     - 55.5 dB
     - transistors, ss_hot, code 31, 1.2 V range
   * - PSRR at 1 kHz
     - ff_hot at 1.62 V, codes 0, 16 and 31
     - at least 45 dB
     - 50.2 dB
     - transistors, ff_hot, code 31, 1.2 V range
   * - PSRR at 10 kHz
     - code 16, both ranges
     - at least 45 dB
     - 63.0 dB
     - transistors, ss_hot, 1.2 V range
   * - PSRR at 100 kHz
     - code 16, both ranges
     - at least 30 dB
     - 41.7 dB
     - transistors, ss_cold, 1.2 V range
   * - Least PSRR, 1 kHz to 10 MHz
     - code 16, both ranges
     - at least 10 dB
     - 18.9 dB
     - transistors, ss_hot, 1.2 V range
   * - Supply step, 100 mV, 100 ns edges
     - up and down, both ranges
     - at most 30 mV
     - 7.43 mV
     - transistors, ss_hot, 1.2 V range
   * - Load regulation
     - ±20 uA DC, 10 pF on vout, both ranges
     - at most 1 mV
     - 0.36 mV
     - transistors, ff_hot, 1.2 V range
   * - Load step, 0 to 20 uA, 100 ns edges
     - sourced and sunk, 10 pF on vout, both ranges
     - at most 40 mV
     - 4.78 mV
     - transistors, ss_hot, 1.2 V range
   * - Load step settling to 0.1 %
     - sourced and sunk, 10 pF on vout, both ranges
     - at most 2 us
     - 0.21 us
     - transistors, ff_hot, 0.9 V range
   * - Recovery from overload to 0.1 %
     - 60 uA pushed in or drawn for 20 us, 10 pF on vout, both ranges
     - at most 10 us
     - 0.52 us
     - transistors, ss_cold, 1.2 V range
   * - Start-up to 0.1 % of final
     - after a 10 us supply ramp, both ranges
     - at most 50 us
     - 10.1 us
     - transistors, ss_cold, 0.9 V range
   * - Start-up overshoot of VOUT
     - 10 us and 100 us ramps, EN rising, 0.5 us EN glitch, return from a
       dip to 0.9 V, both ranges
     - at most 5 %
     - 3.29 %
     - transistors, ss_hot, 0.9 V range
   * - Start-up to 0.1 % of final
     - after EN rises on a live supply, both ranges
     - at most 50 us
     - 17.0 us
     - transistors, ss_cold, 0.9 V range
   * - Start-up to 0.1 % of final
     - after a 10 us dip to 0.9 V, from the supply's return, both ranges
     - at most 50 us
     - 3.45 us
     - transistors, ff_hot, 1.2 V range
   * - Start-up to 0.1 % of final
     - after a 100 us supply ramp, both ranges
     - at most 50 us
     - 0 us (settled when the ramp ends)
     - transistors, every corner
   * - Phase margin, core loop
     - 10 pF on vout, codes 0, 16 and 31
     - at least 55 deg
     - 76.2 deg
     - transistors, ff_hot, code 0
   * - Phase margin, buffer
     - 10 pF on vout, codes 0, 16 and 31, both ranges
     - at least 55 deg
     - 64.0 deg
     - transistors, ff_hot, code 31, 1.2 V range
   * - Supply current
     - tt, code 16
     - at most 200 uA
     - 167.8 uA
     - transistors, tt, 1.2 V range
   * - Supply current
     - every corner, code 31, both ranges
     - at most 240 uA
     - 227.5 uA
     - transistors, ss_hot, code 31, 1.2 V range
   * - Output with EN low
     - 
     - at most 10 mV
     - 0.37 mV
     - transistors, ff_hot
   * - Trim step at 27 C
     - 1.2 V range, neighbouring codes
     - 1.5 mV to 3.0 mV
     - 2.53 mV to 2.62 mV
     - transistors, every corner
   * - Trim step at 27 C, over mismatch
     - 30 samples at every corner
     - 1.5 mV to 3.0 mV
     - 2.42 mV to 2.78 mV
     - transistors
   * - Trim span at 27 C
     - codes 0 and 31 against code 16
     - at least -3 % and +3 %
     - -3.40 % and +3.19 %
     - transistors, every corner
   * - Trim span at 27 C, over mismatch
     - 30 samples at every corner
     - at least -3 % and +3 %
     - -3.36 % and +3.14 %
     - transistors
   * - Model against transistors
     - -40 C to 125 C at the search's code, 1.2 V range
     - at most 1.5 mV
     - 0.28 mV
     - model, ss_cold
   * - TC after trim, stretch
     - tt
     - at most 25 ppm/C
     - 16.3 ppm/C
     - transistors, tt
   * - Output noise, stretch
     - tt
     - at most 60 uVrms
     - 82.6 uVrms (missed)
     - transistors, tt

Supply rejection and load
-------------------------

The figures of this section come from ``signoff run signoff/keelgap.toml
-j 8`` at commit 0d6b565, at the four corners. VOUT rejects supply ripple by
at least 63.1 dB at 1 kHz, 63.0 dB at 10 kHz and 41.7 dB at 100 kHz, and by
at least 18.9 dB at every frequency from 1 kHz to 10 MHz, so ripple is never
amplified (code 16, both ranges, every corner). A 100 mV supply step with
100 ns edges, up or down, moves VOUT by at most 7.43 mV (ss_hot, 1.2 V
range). The PSRR plot below gives the 1.2 V range at the four corners from
10 Hz to 10 MHz.

The output stage is a PMOS source with a class-AB sink: a copy of the output
device's current is taken from a small bias, and the rest drives the sink, so
the sink grows as the loop turns the source down. The sink idles at 2 uA to
9 uA, and the feedback string carries 12 uA to 16 uA to VSS. 20 uA drawn from
VOUT or pushed into it moves it by at most 0.36 mV (ff_hot, 1.2 V range). A
0 to 20 uA step with 100 ns edges, drawn or pushed in, moves VOUT by at most
4.78 mV (ss_hot, 1.2 V range), and it is back within 0.1 % of its settled
value 0.21 us after the edge at worst. After 60 uA pushed in or drawn for
20 us, VOUT is back within 0.1 % 0.52 us after the release at worst. With
less than 10 pF on vout, current pushed into it makes the output oscillate for
as long as it flows, worst at ss_cold, so push current in only with 10 pF on
vout.

The largest load with which VOUT stays within 1 mV of its unloaded value, from
slow load ramps in the overload bench of the same run, is:

.. list-table::
   :header-rows: 1

   * - Corner
     - Drawn, 1.2 V range
     - Drawn, 0.9 V range
     - Pushed in, 1.2 V range
     - Pushed in, 0.9 V range
   * - tt
     - at least 120 uA
     - at least 120 uA
     - 95.4 uA
     - 91.1 uA
   * - ss_cold
     - at least 120 uA
     - at least 120 uA
     - 85.7 uA
     - 81.0 uA
   * - ff_hot
     - 63.7 uA
     - 85.7 uA
     - 46.1 uA
     - 49.8 uA
   * - ss_hot
     - 82.2 uA
     - 114.7 uA
     - 80.5 uA
     - 78.5 uA

"At least 120 uA" means that the ramp, which stops at 120 uA, never moved VOUT
by 1 mV.

These are the absolute maximum loads. Beyond them the output leaves
regulation but comes back when the load is released. Pushed in, the current
beyond what the sink takes lifts VOUT. 100 uA pushed in gave +31 mV to +80 mV
at ff_hot and +0.39 V to +1.06 V at the slow corners, and 120 uA drove VOUT
to 1.90 V (ff_hot) and 2.23 V (ss_cold), above the supply (design runs of the
overload bench at commit 5d29c3d, not kept). Drawn beyond the limit, VOUT
falls as the output device runs out of headroom. Keep the load within the
rows' 20 uA in operation.

The reference draws at most 167.8 uA at tt and at most 227.5 uA at any corner
(ss_hot, code 31, 1.2 V range), each from a transient after start-up.

Untrimmed spread
----------------

Before trim, the 1.2 V output at code 16 and 27 C spreads with a model sigma
of 5.24 mV to 5.34 mV (0.44 % to 0.45 %) at the four corners. The error amplifier's offset gives 4.04 mV to 4.18 mV of
it, the core resistors and the pnp array together 3.10 mV to 3.17 mV, and the buffer
1.08 mV to 1.14 mV (model bench, signoff run at commit 0d6b565). Over the 120 samples of
that run, the untrimmed output lies between -0.71 % and +1.18 % of nominal.
The narrowest span of the trim over mismatch, at every corner, is +3.14 %,
which covers about 7.1 sigma. The spread bench (``make review-spread`` at commit 0d6b565) gives each
block's share, and shows that the error amplifier's offset, nearly constant in
temperature, leaves the largest share of the TC after trim (see the Design
review, T6).

Trimming
--------

The trim code is a plain binary number on trim4 to trim0. Each code moves the
1.2 V output at 27 C by about 2.56 mV (0.21 %), and a higher code gives a
higher output. Codes 0 and 31 reach about -3.4 % and +3.2 % of the output at
code 16 (steps of 2.53 mV to 2.62 mV and spans of -3.40 % and +3.19 % at the
four corners, in the signoff run at commit 0d6b565). The step grows with temperature, because each code adds a part of
ΔVbe, which is proportional to absolute temperature.

To trim a part at 27 C alone:

1. Set RANGE high and the code to 16, and measure VOUT at 27 C.
2. Take the code 16 + (1.200 V - VOUT) / 2.56 mV, rounded to the nearest
   whole number.
3. Set that code, measure VOUT again, and step one code up or down if a
   neighbour lies nearer 1.200 V.

The 1.2 V output at 27 C then lies within ±0.11 % of nominal over the
model's draws.
Because the amplifier's offset shifts vbg by a constant and the trim answers
it with a change of slope, a trim at 27 C alone leaves some TC. Over 1000
draws of offsets a corner, the model gave a box TC of at most 47.5 ppm/C
after this trim, with no draw over a limit, and at most 41.9 ppm/C for 99 %
of them (``make model-records``, from the models of the signoff run at
commit 0d6b565; the table is in Model records).

The TC and accuracy rows of this datasheet use the trim search's rule, which
needs the output over temperature. Among the codes that put the 27 C output
within ±0.4 % of nominal on both ranges, it takes the code with the least box
TC on the 1.2 V range. The search measures the 27 C output at every code and
sweeps temperature at code 16. It predicts every other code's curve as that
sweep plus the code's 27 C difference scaled with absolute temperature, and
then confirms the predicted code and its neighbours with sweeps of their own,
so a part needs temperature sweeps at up to four codes. Over the same 1000
draws this rule gives at most 41.1 ppm/C, and no draw over a limit.

Ranges
------

RANGE selects the buffer's feedback tap. One trim code serves both ranges,
because the ranges differ only in the buffer's gain, 1.4999 and 1.1250 in the
model's buffer runs of the signoff run at commit 0d6b565 (a ratio of 0.7500). The search's rule checks both ranges
at 27 C, and the 0.9 V output after trim lies within the same ±0.4 % window.
When RANGE falls from the 1.2 V to the 0.9 V range on a running reference, VOUT
undershoots its new value by at most 2.0 % and is within 0.1 % of it in at
most 1.31 us (the func bench with its waveform written, run through ``signoff
sim`` at tt, ss_cold, ff_hot, ss_hot and four crossings of the ranges at commit
b298f13; the copied deck is not kept). The change from the 0.9 V to the
1.2 V range has not been simulated on its own, because that bench disables the
reference at the same moment.

Enable and start-up
-------------------

With EN high the reference starts on its own after the supply rises. The
start is ordered so that nothing drives vbg or VOUT ahead of the loops that
hold them. The start-up cell pulls the error amplifier's output node to a
diode of the output device's fingers, so that the core gets about 40 % of its
current and vbg can never be driven past its value, and lets go once vbg
passes 0.63 V to 0.73 V. The amplifier's tail has a start unit that does not
wait for the flat bias. The buffer holds its output device off and VOUT at
vss until its own bias is up, and then releases the output over about 1 us.

The figures below come from the signoff run at commit 0d6b565, at the four
corners and both ranges. After a 10 us supply ramp, VOUT is within 0.1 % of
its final value 10.1 us after the ramp ends at worst (ss_cold, 0.9 V range).
After EN rises on a supply that is up, it settles within 17.0 us (ss_cold),
and after a 10 us dip of the supply to 0.9 V within 3.45 us of the supply's
return (ff_hot). After a 100 us ramp it has settled when the ramp ends. On
none of these starts, nor after EN is low for 0.5 us, does VOUT rise more
than 3.29 % above its final value (ss_hot, 0.9 V range). The start-up events
plot below shows each start with the peak of VOUT marked.

With EN low every bias current is off, and only leakage flows. VOUT is pulled
to vss, to at most 0.37 mV (ff_hot).

Model of error and noise
------------------------

The model is the Python module ``keelgap/model.py``, fitted at each corner by
the model bench (``benches/model.py``) to simulations of the blocks, never to
the whole reference that it is compared with. The core's output is

    V_REF(T) = a + b·T + c·T·ln(T0/T), T0 = 300.15 K,

fitted from -40 C to 125 C at codes 0, 16 and 31 and taken quadratically in
code between them. The inflection is T_INF = T0·exp(b/c - 1). The divider
ratio comes from the same core runs, the buffer's gain and offset on each
range from the buffer's own runs over temperature, the amplifier's offset
gain from two operating points with a 1 mV probe in series with its
non-inverting input, the spread of each offset from 20 draws of the kit's
mismatch in each block alone, and the noise from .noise runs of the core and
of the buffer. The model picks its own code with the search's rule, and is
compared with the transistors at the code that the transistor search chose.

.. list-table:: Model at the search's code (signoff run at commit 0d6b565)
   :header-rows: 1

   * - Corner
     - Code (search, model)
     - a (V)
     - b (uV/K)
     - c (uV/K)
     - T_INF (C)
     - Model less transistors, worst (mV)
     - Untrimmed sigma (mV)
     - Noise (uVrms)
   * - tt
     - 17, 17
     - 1.1358
     - 288.5
     - 278.7
     - 37.7
     - 0.24
     - 5.28
     - 82.6
   * - ss_cold
     - 18, 18
     - 1.1356
     - 296.7
     - 286.1
     - 38.3
     - 0.28
     - 5.33
     - 74.4
   * - ff_hot
     - 17, 17
     - 1.1358
     - 291.8
     - 270.3
     - 51.8
     - 0.19
     - 5.24
     - 95.0
   * - ss_hot
     - 15, 16
     - 1.1415
     - 258.8
     - 254.1
     - 32.5
     - 0.22
     - 5.34
     - 94.4

The model's noise is the core's noise at vtap through the buffer's gain plus
the buffer's own, and it lies within 0.16 uV of the transistors' noise bench
at every corner in the same run. ``make review-model`` at commit 0d6b565,
which compares the model with the transistors at codes 0, 8, 16, 24 and 31,
finds them within 0.34 mV of each other at every code and corner.

Main curves
-----------

Each plot is written by ``make datasheet-plots`` (``scripts/plot_datasheet.py``)
from the run folders of the signoff run at commit 0d6b565, and its footer names
that run. The PSRR plot runs from 10 Hz to 10 MHz at the four corners, and the
step and start-up event plots give the 1.2 V range at code 16 at the four
corners, each start with VOUT's peak marked against its final value.

.. image:: datasheet_vout_temperature.png

.. image:: datasheet_model.png

.. image:: datasheet_vout_code.png

.. image:: datasheet_noise.png

.. image:: datasheet_psrr.png

.. image:: datasheet_startup.png

.. image:: datasheet_startup_events.png

.. image:: datasheet_supply_step.png

.. image:: datasheet_load_step.png

Layout
------

The three cells of the core are drawn by one Magic Tcl script each
(``layout/``), DRC-clean and LVS-matched in the drawn core's own
configuration (``signoff run signoff/keelgap_core.toml`` at commit 3411402).
The sizes are the extents of the GDS files that ``make layout`` draws, whose
areas (1680.8, 31256 and 17398 um²) signoff reports in that run. The start-up,
the bias and the buffer are not drawn yet.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Matching
   * - kg_pnp_array
     - 51.8 um × 32.5 um
     - Q1's two units at the centre, Q2's sixteen around them, a ring of
       dummies
   * - kg_core_res
     - 261.0 um × 119.8 um
     - the R1 pair interleaved in one row with end dummies, R2 between
       dummies, the ladder with its segment in one block
   * - kg_error_amp
     - 149.6 um × 116.3 um
     - the input pair as a common-centroid quad with dummies, the mirror load
       in four rows of alternating fingers (M3, M4, M4, M3) with end dummies,
       the cascodes as ABBA between dummies, the five flat tail units, the
       start unit and the nbias diode in one row between dummies

.. image:: layout_kg_pnp_array.png

.. image:: layout_kg_core_res.png

.. image:: layout_kg_error_amp.png

Not met yet
-----------

The sign-off lists these in ``signoff/pending``:

- The start-up, the bias and the buffer have no layout, so the drawn core's
  configuration cannot judge its row function_1v2 on a whole drawn reference,
  although it is met with the core extracted (1.1958 V to 1.1988 V).
- The stretch row for noise is missed: 82.6 uVrms at tt against 60 uVrms
  (signoff run at commit 0d6b565).
  The filtered tap of the next cut is its planned fix.
- The feedback string's Kelvin sense at the VOUT pin and the strings' return
  to the core's VSS point belong to the macro's layout, which is not drawn,
  and the whole reference is not drawn as one macro yet.
- One point of the trim search's 0.9 V curve, -40 C at tt on the first
  circuit, moved by 0.29 uV against the earlier search, past the 0.1 uV aim
  (see the Design review, G8).
