* Keelgap function: ramp, range change, disable and re-enable at code 16

.include spice/keelgap.spice

* supply ramp, 10 us
vsup vsupply 0 pwl(0 0 10u {vdd})
rsup vsupply vdd 1

* enable: high with the supply, low from 300 us to 340 us, 100 ns edges
.param en_level=1
ven en_drive 0 pwl(0 0 10u {en_level*vdd} 300u {en_level*vdd} 300.1u 0 340u 0 340.1u {en_level*vdd})
ren en_drive en 1k

* range: high, low from 150 us to 300 us, 100 ns edges
vrange range_drive 0 pwl(0 0 10u {vdd} 150u {vdd} 150.1u 0 300u 0 300.1u {vdd})
rrange range_drive range 1k

.param code=16
.include benches/trim_code.inc

xtop vdd 0 vout en range trim4 trim3 trim2 trim1 trim0 keelgap
cload vout 0 10p

.control
tran 0.1u 480u 0 0.5u

* sample the settled output in each state
* A failed measure leaves its vector alone, so each one starts at an impossible value.
let vout_on = -1
let vout_low = -1
let vout_off = -1
let vout_again = -1
meas tran vout_on avg v(vout) from=130u to=145u
meas tran vout_low avg v(vout) from=280u to=295u
meas tran vout_off max v(vout) from=330u to=339u
meas tran vout_again avg v(vout) from=460u to=475u

* The output with EN low may read a few nanovolts below vss, so only the start value counts as failed.
if ( vout_on < -0.5 ) | ( vout_low < -0.5 ) | ( vout_off < -0.5 ) | ( vout_again < -0.5 )
  echo "error: a measure failed"
  quit 1
end

echo "vout_1v2_v = $&vout_on"
echo "vout_0v9_v = $&vout_low"
echo "vout_1v2_v = $&vout_again"
echo "vout_disabled_v = $&vout_off"
.endc

.end
