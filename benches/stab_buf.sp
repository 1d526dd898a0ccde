* Keelgap output buffer loop gain by double injection

* This wiring copies the keelgap top, with the buffer loop broken at fb.
xpnp e1 e8 0 kg_pnp_array
xres vbg e1 e8 inp inn vtap trim4 trim3 trim2 trim1 trim0 vbg 0 kg_core_res
xamp inp inn vbg kick nbias nflat pflat en vdd 0 kg_error_amp
xstart vbg kick en vdd 0 kg_startup
xbias vtap nbias nflat pflat en vdd 0 kg_bias
xbuf vtap vout fb range nflat en vdd 0 kg_buffer

cw_vbg vbg 0 20f
cw_e1 e1 0 10f
cw_e8 e8 0 15f
cw_inp inp 0 5f
cw_inn inn 0 5f
cw_vtap vtap 0 15f
cw_kick kick 0 10f
cw_nbias nbias 0 20f
cw_nflat nflat 0 30f
cw_pflat pflat 0 20f
cw_vout vout 0 20f

* injection at the break, vout driving fb
vinj fb vout dc 0 ac 1
iinj 0 fb dc 0 ac 0

* supply, enable, range and trim code 16
vsup vsupply 0 {vdd}
rsup vsupply vdd 1
ren vsupply en 1k
erange range_drive 0 vsupply 0 {range}
rrange range_drive range 1k
.param code=16
.include benches/trim_code.inc
vcode code_probe 0 {code}
cload vout 0 10p

.control
save v(vout) v(fb) v(range) v(vdd) v(code_probe) vinj#branch

* refuse an operating point in the zero-current state
* Each code moves the output by about 0.21 % of nominal from code 16.
op
let vout_op = v(vout)
let nominal = (0.9 + 0.3 * (v(range) gt 0.5 * v(vdd))) * (1 + 0.0021 * (v(code_probe) - 16))
if abs(vout_op - nominal) gt 0.05 * nominal
  echo "error: operating point has vout = $&vout_op V"
  quit 1
end

* voltage injection
ac dec 20 1 1g
let tv = -v(vout) / v(fb)
set voltage_plot = $curplot

* current injection
alter vinj acmag=0
alter iinj acmag=1
ac dec 20 1 1g
let into_driver = vinj#branch
let ti = into_driver / (1 - into_driver)

* combine and find the first unity crossing
let loop = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)
let gain = db(loop)
let phase = 180 / pi * cph(loop)
let points = length(gain)
let below = gain lt 0
let index = vector(points)
let first = vecmin(below * index + (1 - below) * points)

* A loop with no gain at low frequency or no crossing is reported as failed.
if gain[0] lt 0 | first ge points | first lt 1
  echo "pm_deg = -999"
  echo "ugf_hz = 0"
else
  let k = first - 1
  let f1 = frequency[k]
  let f2 = frequency[first]
  let share = gain[k] / (gain[k] - gain[first])
  let ugf = exp(log(real(f1)) + share * (log(real(f2)) - log(real(f1))))
  let crossing_phase = phase[k] + share * (phase[first] - phase[k])
  let pm = 180 + crossing_phase - 360 * floor((180 + crossing_phase) / 360 + 0.5)
  let dc_gain = gain[0]
  echo "dc_gain_db = $&dc_gain"
  echo "pm_deg = $&pm"
  echo "ugf_hz = $&ugf"
end
.endc

.end
