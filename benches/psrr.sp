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

xtop vdd 0 vout en range trim4 trim3 trim2 trim1 trim0 keelgap
cload vout 0 10p

.control
op

* refuse a start-up that stayed in the zero-current state, which leaves vout
* within millivolts of vss
let vout_op = v(vout)
if vout_op < 0.3
  echo "error: operating point has vout = $&vout_op V"
  quit 1
end

ac dec 20 10 10meg
wrdata psrr_ac.txt v(vout)
.endc

.end
