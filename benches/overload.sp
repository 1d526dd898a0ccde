* Keelgap recovery from 60 uA overloads and the largest regulated load at {range}, code 16

.include spice/keelgap.spice

vsup vsupply 0 {vdd}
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

* load current, positive when drawn from vout
* The transient pushes 60 uA in from 5 us to 25 us and draws 60 uA from 45 us to 65 us, with 100 ns edges.
* It then ramps the drawn load from 0 to 120 uA over 85 us to 145 us, and the pushed load over 155 us to 215 us.
* The ramps run at 2 uA/us, slow enough that the loop tracks them to about 0.1 mV.
.param load = 60u
.param ramp_top = 120u
vload vout load_node 0
iload load_node 0 dc 0 pwl(0 0 5u 0 5.1u {-load} 25u {-load} 25.1u 0 45u 0 45.1u {load} 65u {load} 65.1u 0
+ 85u 0 145u {ramp_top} 145.1u 0 155u 0 215u {-ramp_top})

.control
save v(vout) v(range) v(vdd) i(vload)

* overload, then recovery
tran 10n 215u 0 20n

set wr_singlescale
wrdata overload_wave.txt v(vout) i(vload)

* extremes while overloaded
* A failed measure leaves its vector alone, so each one starts at an impossible value.
let vout_pushed_max_v = -1
let vout_drawn_min_v = 10
let vout_pushed_after_min_v = 10
let vout_drawn_after_max_v = -1
meas tran vout_pushed_max_v max v(vout) from=5u to=25u
meas tran vout_drawn_min_v min v(vout) from=45u to=65u
meas tran vout_pushed_after_min_v min v(vout) from=25u to=45u
meas tran vout_drawn_after_max_v max v(vout) from=65u to=85u
echo "vout_pushed_max_v = $&vout_pushed_max_v"
echo "vout_drawn_min_v = $&vout_drawn_min_v"
echo "vout_pushed_after_min_v = $&vout_pushed_after_min_v"
echo "vout_drawn_after_max_v = $&vout_drawn_after_max_v"

* settled value at the end of each recovery
let settled_pushed = -1
let settled_drawn = -1
meas tran settled_pushed avg v(vout) from=43u to=45u
meas tran settled_drawn avg v(vout) from=83u to=85u
if ( settled_pushed lt 0 ) | ( settled_drawn lt 0 )
  echo "error: a settled value was not measured"
  quit 1
end

* last sample outside 0.1 % of the settled value after each release
* A recovery still outside the band at the end of its window is reported as 1000 us.
let vo = v(vout)
let samples = length(vo)
let index = vector(samples)
let after_push = (time ge 25u) & (time le 45u)
let after_draw = (time ge 65u) & (time le 85u)
let outside_push = abs(vo - settled_pushed) gt 1e-3 * settled_pushed
let outside_draw = abs(vo - settled_drawn) gt 1e-3 * settled_drawn
let last_push = vecmax(outside_push * after_push * index)
let last_draw = vecmax(outside_draw * after_draw * index)
let recovery_pushed_us = 0
let recovery_drawn_us = 0
if time[last_push] ge 44u
  let recovery_pushed_us = 1000
else
  if last_push gt 0
    let recovery_pushed_us = (time[last_push + 1] - 25u) * 1e6
  end
end
if time[last_draw] ge 84u
  let recovery_drawn_us = 1000
else
  if last_draw gt 0
    let recovery_drawn_us = (time[last_draw + 1] - 65u) * 1e6
  end
end
let recovery_us = recovery_pushed_us
if recovery_drawn_us gt recovery_us
  let recovery_us = recovery_drawn_us
end
echo "recovery_pushed_us = $&recovery_pushed_us"
echo "recovery_drawn_us = $&recovery_drawn_us"
echo "recovery_us = $&recovery_us"

* refuse an output that does not regulate with no load
let nominal = 0.9 + 0.3 * (v(range)[0] gt 0.5 * v(vdd)[0])
if abs(settled_drawn - nominal) gt 0.05 * nominal
  echo "error: the output with no load is $&settled_drawn V"
  quit 1
end

* largest load on each ramp that keeps vout within 1 mV of no load
* A ramp that never leaves the band is reported as its full 120 uA.
let off = abs(vo - settled_drawn) gt 1m
let ramp_drawn = (time ge 85u) & (time le 145u)
let ramp_pushed = (time ge 155u)
let first_drawn = vecmin(off * ramp_drawn * index + (1 - off * ramp_drawn) * samples)
let first_pushed = vecmin(off * ramp_pushed * index + (1 - off * ramp_pushed) * samples)
let load_max_drawn_ua = 120
let load_max_pushed_ua = 120
if first_drawn lt samples
  let load_max_drawn_ua = (time[first_drawn] - 85u) * 2e6
end
if first_pushed lt samples
  let load_max_pushed_ua = (time[first_pushed] - 155u) * 2e6
end
echo "vout_no_load_v = $&settled_drawn"
echo "load_max_drawn_ua = $&load_max_drawn_ua"
echo "load_max_pushed_ua = $&load_max_pushed_ua"
.endc

.end
