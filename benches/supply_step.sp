* Keelgap response to a 100 mV supply step at {range}, code 16

.include spice/keelgap.spice

* supply: 100 mV step at 5 us and back at 25 us, 100 ns edges
* The step goes down first where vdd + 0.1 V would leave the supply range.
.param first_step = {vdd + 0.1 > 1.98 + 1e-6 ? -0.1 : 0.1}
vsup vsupply 0 pwl(0 {vdd} 5u {vdd} 5.1u {vdd + first_step} 25u {vdd + first_step} 25.1u {vdd} 45u {vdd})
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
save v(vout) v(vsupply) v(range) v(vdd)
tran 10n 45u 0 50n

* write the waveform for the post step and the datasheet, with one time column
set wr_singlescale
wrdata supply_step_wave.txt v(vout) v(vsupply)

* refuse an output that did not regulate before the first edge
let vout_before = -1
meas tran vout_before avg v(vout) from=3u to=5u
let nominal = 0.9 + 0.3 * (v(range)[0] gt 0.5 * v(vdd)[0])
if abs(vout_before - nominal) gt 0.05 * nominal
  echo "error: the output before the step is $&vout_before V"
  quit 1
end
echo "vout_before_v = $&vout_before"
.endc

.end
