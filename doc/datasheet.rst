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
extracted from their layouts (capacitance only), and with the start-up and the
buffer as schematics with junction areas and estimated wire loads. Only SIGNOFF
PASS is signed off. The reference's configuration (``signoff/keelgap.toml``)
ends SIGNOFF PASS with the start-up and the buffer simulated from their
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
                                            e1 │     │ e8      RANGE   nbias
                                            kg_pnp_array (2 + 16 units)

The core is an op-amp bandgap on a 1:8 pnp pair (two units of
pnp_05v5_W3p40L3p40 against sixteen), with 30 uA in each branch. It makes
vbg, about 1.22 V. The trim code moves the error amplifier's inverting input
along a ladder across a short segment of one R1, which changes the weight of
ΔVbe. A divider takes vtap, about 0.8 V, from vbg, and the buffer amplifies it
by 1.5 or 1.125 into VOUT. The start-up circuit kicks the core out of its
zero-current state and lets go once it senses that vbg has risen.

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
     - high: on; low: every current off and vout pulled to vss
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
     - up to 10 pF, no DC load
   * - Process corners simulated
     - tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, passives high),
       ff_hot (ff, 1.98 V, 125 C, passives low), ss_hot (ss, 1.62 V, 125 C,
       passives low)

Electrical characteristics
--------------------------

The figures below come from the CI run of commit db336b2, ``signoff run signoff/keelgap.toml`` in
``make check`` on a clean clone. Each is the worst over the four corners, and
over 30 fixed-seed mismatch samples a corner where the row has samples (tt,
ss_cold and ff_hot). TC and accuracy are after trim by the search's rule (see
Trimming). The box TC is read from a sweep at 15 C steps from -40 C to 125 C.
Source "transistors" means the whole reference with the core extracted, and
"model" means the model of error and noise described below.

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
     - 1.2008 V
     - transistors, tt
   * - Output at code 16
     - 1.2 V range
     - 1.164 V to 1.236 V
     - 1.1976 V to 1.2021 V
     - transistors, ss_cold to ss_hot
   * - Output at code 16
     - 0.9 V range
     - 0.873 V to 0.927 V
     - 0.9018 V worst
     - transistors, ff_hot
   * - TC after trim
     - 1.2 V range
     - at most 50 ppm/C
     - 15.8 ppm/C
     - transistors, ss_cold
   * - TC after trim
     - 0.9 V range
     - at most 50 ppm/C
     - 15.8 ppm/C
     - transistors, ss_cold
   * - TC after trim, over mismatch
     - 1.2 V range
     - at most 50 ppm/C
     - 34.9 ppm/C
     - transistors, ss_cold, sample 19
   * - Output error at 27 C after trim
     - both ranges, over mismatch
     - within ±0.5 %
     - -0.400 %
     - transistors, ff_hot, sample 9
   * - Output noise, 10 Hz to 100 kHz
     - 1.2 V range, code 16
     - at most 120 uVrms
     - 88.1 uVrms
     - transistors, ff_hot
   * - PSRR at 1 kHz
     - code 16, both ranges
     - at least 45 dB
     - 57.3 dB
     - transistors, ss_cold, 1.2 V range
   * - PSRR at 1 kHz
     - codes 0 and 31, both ranges
     - at least 45 dB
     - 56.0 dB
     - transistors
   * - PSRR at 1 kHz
     - ff_hot at 1.62 V, codes 0, 16 and 31
     - at least 45 dB
     - 52.8 dB
     - transistors
   * - Start-up to 0.1 % of final
     - after a 10 us supply ramp, both ranges
     - at most 50 us
     - 0.78 us
     - transistors, ss_cold, 1.2 V range
   * - Phase margin, core loop
     - 10 pF on vout
     - at least 55 deg
     - 75.2 deg
     - transistors, ss_hot
   * - Phase margin, buffer
     - 10 pF on vout
     - at least 55 deg
     - 67.7 deg
     - transistors, ss_hot, 1.2 V range
   * - Supply current
     - tt
     - at most 200 uA
     - 185.2 uA
     - transistors, 1.2 V range
   * - Output with EN low
     - 
     - at most 10 mV
     - 0.72 mV
     - transistors, ff_hot
   * - Trim step at 27 C
     - 1.2 V range, neighbouring codes
     - 1.5 mV to 3.0 mV
     - 2.53 mV to 2.63 mV
     - transistors, every corner
   * - Trim span at 27 C
     - codes 0 and 31 against code 16
     - at least -3 % and +3 %
     - -3.41 % and +3.20 %
     - transistors, every corner
   * - Model against transistors
     - -40 C to 125 C at the search's code, 1.2 V range
     - at most 1.5 mV
     - 0.28 mV
     - model, ss_cold
   * - TC after trim, stretch
     - tt
     - at most 25 ppm/C
     - 15.2 ppm/C
     - transistors, tt
   * - Output noise, stretch
     - tt
     - at most 60 uVrms
     - 79.8 uVrms (missed)
     - transistors, tt

Untrimmed spread
----------------

Before trim, the 1.2 V output at code 16 and 27 C spreads with a sigma of
5.5 mV to 5.7 mV (0.45 % to 0.47 %) at the four corners. The error
amplifier's offset gives 4.4 mV to 4.7 mV of it, the core resistors and the
pnp array together 3.1 mV to 3.2 mV, and the buffer 0.7 mV to 0.8 mV (model,
the CI run of commit db336b2). The spread bench, which draws mismatch in the whole reference and
then in one block at a time, gives 5.5 mV to 5.8 mV (``make review-spread``).
Over the 30 samples a corner of the CI run of commit db336b2, the untrimmed output lies
between -0.68 % and +1.47 % of nominal. The narrowest span of the trim over
mismatch is +3.15 %, which covers about 6.5 sigma.

Trimming
--------

The trim code is a plain binary number on trim4 to trim0. Each code moves the
1.2 V output at 27 C by about 2.56 mV (0.21 %), and a higher code gives a
higher output. Codes 0 and 31 reach about -3.4 % and +3.2 % of the output at
code 16 (steps of 2.53 mV to 2.63 mV and spans of -3.41 % and +3.20 % at the
four corners, in the CI run of commit db336b2). The step grows with temperature, because each code adds a part of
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
draws of offsets a corner, the model gives a box TC of at most 54.6 ppm/C
after this trim, over the 50 ppm/C limit in 3 of the 4000 draws, and
at most 41.7 ppm/C for 99 % of them (``make model-records``, from the models
of the CI run of commit db336b2; the table is in Model records).

The TC and accuracy rows of this datasheet use the trim search's rule, which
needs the output over temperature. Among the codes that put the 27 C output
within ±0.4 % of nominal on both ranges, it takes the code with the least box
TC on the 1.2 V range. The search measures the 27 C output at every code and
sweeps temperature at code 16. It predicts every other code's curve as that
sweep plus the code's 27 C difference scaled with absolute temperature, and
then confirms the predicted code and its neighbours with sweeps of their own,
so a part needs temperature sweeps at up to four codes. Over the same 1000
draws this rule gives at most 47.5 ppm/C, and no draw over a limit.

Ranges
------

RANGE selects the buffer's feedback tap. One trim code serves both ranges,
because the ranges differ only in the buffer's gain, 1.4994 to 1.4995 and
1.1248 to 1.1249 in the model's buffer runs of the CI run of commit db336b2
(a ratio of 0.7501). The search's rule checks both ranges
at 27 C, and the 0.9 V output after trim lies within the same ±0.4 % window.
The time to settle after a change of RANGE has not been simulated.

Enable and start-up
-------------------

With EN high the reference starts on its own after the supply rises. After a
10 us supply ramp, VOUT is within 0.1 % of its final value 0.78 us
after the ramp ends at worst (ss_cold, in the CI run of commit db336b2). With EN low every current is off and
VOUT is pulled to vss. The start-up after EN rises on a supply that is already
up has not been simulated, since the start-up bench ties EN to the supply
through 1 kOhm.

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

.. list-table:: Model at the search's code (CI run of commit db336b2)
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
     - 16, 16
     - 1.1385
     - 273.4
     - 267.5
     - 33.7
     - 0.25
     - 5.57
     - 79.8
   * - ss_cold
     - 17, 17
     - 1.1353
     - 291.3
     - 285.4
     - 33.3
     - 0.28
     - 5.66
     - 75.3
   * - ff_hot
     - 14, 14
     - 1.1463
     - 233.8
     - 231.3
     - 30.2
     - 0.24
     - 5.49
     - 88.0
   * - ss_hot
     - 15, 15
     - 1.1393
     - 267.7
     - 259.5
     - 36.7
     - 0.20
     - 5.64
     - 87.2

The model's noise is the core's noise at vtap through the buffer's gain plus
the buffer's own, and it lies within 0.11 uV of the transistors' noise bench
at every corner. At codes 0, 8, 16, 24 and 31 the model lies within 0.41 mV of
the transistors at every corner (``make review-model``, run before the trim
search moved to the KLU solver, as the Design review says).

Main curves
-----------

Each plot is written by ``make datasheet-plots`` (``scripts/plot_datasheet.py``)
from the run folders of the CI run of commit db336b2, and its footer names that run.

.. image:: datasheet_vout_temperature.png

.. image:: datasheet_model.png

.. image:: datasheet_vout_code.png

.. image:: datasheet_noise.png

.. image:: datasheet_psrr.png

.. image:: datasheet_startup.png

Layout
------

The three cells of the core are drawn by one Magic Tcl script each
(``layout/``), DRC-clean and LVS-matched in the drawn core's own
configuration in the CI run of commit db336b2. The sizes are the extents of
the GDS files that ``make layout`` draws, whose areas (1680.8, 31256 and
11100 um²) signoff reports in that run. The start-up and the buffer are not
drawn yet.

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
     - 149.6 um × 74.2 um
     - the input pair as a common-centroid quad with dummies, the mirror
       interdigitated

.. image:: layout_kg_pnp_array.png

.. image:: layout_kg_core_res.png

.. image:: layout_kg_error_amp.png

Not met yet
-----------

The sign-off lists these in ``signoff/pending``:

- The start-up and the buffer have no layout, so the drawn core's
  configuration cannot judge its row function_1v2 on a whole drawn reference,
  although it is met with the core extracted (1.1976 V to 1.2021 V).
- The stretch row for noise is missed: 79.8 uVrms at tt against 60 uVrms.
