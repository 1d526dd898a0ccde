* Keelgap start-up events: ramps, enable toggles and a supply dip at {range}, code 16

.include spice/keelgap.spice

* supply: 10 us ramp, dip to 0.9 V at 170 us, off at 232 us, 100 us ramp from 243 us
vsup vsupply 0 pwl(0 0 10u {vdd} 170u {vdd} 171u 0.9 181u 0.9 182u {vdd}
+ 232u {vdd} 233u 0 243u 0 343u {vdd} 393u {vdd})
rsup vsupply vdd 1

* enable: high with the supply, low from 60 us to 70 us and from 120 us to 120.5 us, 50 ns edges
ven en_level 0 pwl(0 1 60u 1 60.05u 0 70u 0 70.05u 1 120u 1 120.05u 0 120.5u 0 120.55u 1)
ben en_drive 0 v = v(vsupply) * v(en_level)
ren en_drive en 1k

* range and trim code 16, ramped with the supply
erange range_drive 0 vsupply 0 {range}
rrange range_drive range 1k
.param code=16
.include benches/trim_code.inc

xtop vdd 0 vout en range trim4 trim3 trim2 trim1 trim0 keelgap
cload vout 0 10p

.control
save v(vout) v(vdd) v(en) v(range) v(xtop.vtap) v(xtop.vbg)
tran 20n 393u

* write the waveform for the datasheet plots, with one time column
set wr_singlescale
wrdata startup_events_wave.txt v(vout) v(vdd) v(en)

* pick the output, the tap and the core
let vo = v(vout)
let vt = v(xtop.vtap)
let vb = v(xtop.vbg)
let samples = length(vo)
let index = vector(samples)

* event windows: start of the peak search, the event, the end
* Each window ends with the supply back at its value, and its last sample is taken as final.
compose window_start values 0 70u 120.5u 170u 243u
compose event_time values 10u 70u 120.5u 181u 343u
compose window_end values 60u 120u 170u 232u 393u

let overshoot_pct = -1000
let vtap_overshoot_pct = -1000
let vbg_overshoot_pct = -1000
let k = 0
foreach event ramp en glitch dip slow
  let ts = window_start[k]
  let te = event_time[k]
  let tw = window_end[k]
  let inside = (time ge ts) * (time le tw)
  let last_inside = vecmax(inside * index)
  let final = vo[last_inside]
  let vtap_final = vt[last_inside]
  let vbg_final = vb[last_inside]

  * find the peaks over the window
  let peak = vecmax(inside * vo)
  let vtap_peak = vecmax(inside * vt)
  let vbg_peak = vecmax(inside * vb)
  let over = 100 * (peak - final) / final
  let vtap_over = 100 * (vtap_peak - vtap_final) / vtap_final
  let vbg_over = 100 * (vbg_peak - vbg_final) / vbg_final

  * find the last sample outside 0.1 % of final, and interpolate the entry
  let band = 1e-3 * abs(final)
  let after = (time ge te) * (time le tw)
  let outside = (abs(vo - final) gt band) * after
  let last = vecmax(outside * index)
  if last eq 0
    let t_settle = 0
  else
    let t1 = time[last]
    let t2 = time[last + 1]
    let d1 = abs(vo[last] - final)
    let d2 = abs(vo[last + 1] - final)
    let t_settle = (t1 + (t2 - t1) * (d1 - band) / (d1 - d2) - te) * 1e6
  end
  if last ge last_inside - 1
    let t_settle = 1000
  end

  * A final value more than 5 % off nominal means that the reference never started.
  let range_high = v(range)[last_inside] gt 0.5 * v(vdd)[last_inside]
  let nominal = 0.9 + 0.3 * range_high
  if abs(final - nominal) gt 0.05 * nominal
    let t_settle = 1000
    let over = 1000
  end

  echo "{$event}_final_v = $&final"
  echo "{$event}_peak_v = $&peak"
  echo "{$event}_overshoot_pct = $&over"
  echo "{$event}_vtap_peak_v = $&vtap_peak"
  echo "{$event}_vtap_overshoot_pct = $&vtap_over"
  echo "{$event}_vbg_peak_v = $&vbg_peak"
  echo "{$event}_vbg_overshoot_pct = $&vbg_over"
  echo "{$event}_settle_us = $&t_settle"
  * keep the worst event
  if over gt overshoot_pct
    let overshoot_pct = over
  end
  if vtap_over gt vtap_overshoot_pct
    let vtap_overshoot_pct = vtap_over
  end
  if vbg_over gt vbg_overshoot_pct
    let vbg_overshoot_pct = vbg_over
  end
  let k = k + 1
end

echo "overshoot_pct = $&overshoot_pct"
echo "vtap_overshoot_pct = $&vtap_overshoot_pct"
echo "vbg_overshoot_pct = $&vbg_overshoot_pct"
.endc

.end
