* Keelgap start-up after a supply ramp

.include spice/keelgap.spice

* supply ramp, 10 us
vsup vsupply 0 pwl(0 0 10u {vdd})
rsup vsupply vdd 1

* enable, range and trim code 16, ramped with the supply
ren vsupply en 1k
erange range_drive 0 vsupply 0 {range}
rrange range_drive range 1k
.param code=16
.include benches/trim_code.inc

xtop vdd 0 vout en range trim4 trim3 trim2 trim1 trim0 keelgap
cload vout 0 10p

.control
save v(vout) v(range) v(vdd)
tran 20n 200u

* write the waveform for the datasheet plots, with one time column
set wr_singlescale
wrdata startup_wave.txt v(vout) v(vdd)

* final value and the last sample outside 0.1 % of it
let vo = v(vout)
let samples = length(vo)
let final = vo[samples - 1]
let band = 1e-3 * abs(final)
let outside = abs(vo - final) gt band
let last = vecmax(outside * vector(samples))

* interpolate the entry into the band
let t1 = time[last]
let t2 = time[last + 1]
let d1 = abs(vo[last] - final)
let d2 = abs(vo[last + 1] - final)
let entry = t1 + (t2 - t1) * (d1 - band) / (d1 - d2)
let t_settle = (entry - 10u) * 1e6

* An output already within 0.1 % when the ramp ends takes no time after it
if t_settle lt 0
  let t_settle = 0
end

* A final value more than 5 % off nominal means that the reference never started.
let range_high = v(range)[samples - 1] gt 0.5 * v(vdd)[samples - 1]
let nominal = 0.9 + 0.3 * range_high
if abs(final - nominal) gt 0.05 * nominal
  let t_settle = 1000
end
echo "vout_final_v = $&final"
echo "t_settle_us = $&t_settle"
.endc

.end
