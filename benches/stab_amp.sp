* Keelgap core loop gain by double injection at code 16

* the wiring copies the keelgap top, with the loop broken at vbg
xpnp e1 e8 0 kg_pnp_array
xres vbg e1 e8 inp inn vtap trim4 trim3 trim2 trim1 trim0 vbg 0 kg_core_res
xamp inp inn vbg_amp kick nbias nflat pflat en vdd 0 kg_error_amp
xstart vbg kick en vdd 0 kg_startup
xbias vtap nbias nflat pflat en vdd 0 kg_bias
xbuf vtap vout vout range nflat en vdd 0 kg_buffer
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
cload vout 0 10p

* injection at the break
vinj vbg vbg_amp dc 0 ac 0
iinj 0 vbg dc 0 ac 0

* supply and pins, each pin through 1k
vsup vsupply 0 {vdd}
rsup vsupply vdd 1
een en_drive 0 vsupply 0 1
ren en_drive en 1k
erange range_drive 0 vsupply 0 1
rrange range_drive range 1k
.param code=16
.include benches/trim_code.inc

.control
save v(vbg) v(vbg_amp) i(vinj)

* voltage injection
alter vinj acmag = 1
alter iinj acmag = 0
ac dec 40 10 1g

* current injection
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 40 10 1g

* combine the two runs
* i(vinj) is the part of the injected current that flows back into the amplifier side
let tv = -ac1.v(vbg_amp)/ac1.v(vbg)
let ti = ac2.i(vinj)/(1 - ac2.i(vinj))
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)

* measure the crossover and the low-frequency loop
* a failed measure leaves its vector untouched, so each one starts from a value it cannot take
let ugf_hz = -1
let phase_ugf = 1000
let phase_low = 1000
meas ac ugf_hz when loop_db = 0 fall = 1
meas ac phase_ugf find loop_phase when loop_db = 0 fall = 1
meas ac dc_gain_db find loop_db at = 10
meas ac phase_low find loop_phase at = 10
if ( ugf_hz < 0 ) | ( phase_ugf > 999 ) | ( phase_low > 999 )
  echo "error: the loop gain does not cross unity"
  quit 1
end

* refuse a loop whose feedback is positive at low frequency
if abs(phase_low) > 90
  echo "error: the core loop has positive feedback, phase $&phase_low deg at 10 Hz"
  quit 1
end

let pm_deg = 180 + phase_ugf
echo "pm_deg = $&pm_deg"
echo "ugf_hz = $&ugf_hz"
echo "loop_gain_dc_db = $&dc_gain_db"
echo "loop_phase_10hz_deg = $&phase_low"
.endc

.end
