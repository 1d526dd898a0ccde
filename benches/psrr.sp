* Keelgap supply rejection from 10 Hz to 10 MHz at {range}, code 16

.include spice/keelgap.spice

* 1 V of ripple on the supply
vsup vsupply 0 dc {vdd} ac 1
rsup vsupply vdd 1
.param en_level=1
een en_drive 0 vsupply 0 {en_level}
ren en_drive en 1k
erange range_drive 0 vsupply 0 {range}
rrange range_drive range 1k
.param code=16
.include benches/trim_code.inc
vcode code_probe 0 {code}

xtop vdd 0 vout en range trim4 trim3 trim2 trim1 trim0 keelgap
cload vout 0 10p

.control
op

* judge whether the output regulates at its operating point
* Each code moves the output by about 0.21 % of nominal from code 16.
let vout_op = v(vout)
let expected = (0.9 + 0.3 * (v(range) gt 0.5 * v(vdd))) * (1 + 0.0021 * (v(code_probe) - 16))
set wr_singlescale
wrdata psrr_op.txt vout_op expected
unset wr_singlescale

* An output that does not regulate has no rejection to measure, and the post
* step reports none, so skip the sweep.
if abs(vout_op - expected) le 0.05 * expected
  ac dec 20 10 10meg
  wrdata psrr_ac.txt v(vout)
end
.endc

.end
