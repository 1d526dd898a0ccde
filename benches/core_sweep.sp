* Keelgap core temperature sweep at trim codes 0, 16 and 31

.include spice/keelgap.spice

* supply and pins, each pin through 1k
vsup vsupply 0 {vdd}
rsup vsupply vdd 1
ven en_drive 0 {vdd}
ren en_drive en 1k
vrange range_drive 0 {vdd}
rrange range_drive range 1k
vtrim4 trim4_drive 0 0
vtrim3 trim3_drive 0 0
vtrim2 trim2_drive 0 0
vtrim1 trim1_drive 0 0
vtrim0 trim0_drive 0 0
rtrim4 trim4_drive trim4 1k
rtrim3 trim3_drive trim3 1k
rtrim2 trim2_drive trim2 1k
rtrim1 trim1_drive trim1 1k
rtrim0 trim0_drive trim0 1k

xtop vdd 0 vout en range trim4 trim3 trim2 trim1 trim0 keelgap
cload vout 0 10p

.control
save v(xtop.vbg) v(vout)
let supply = @vsup[dc]

foreach code 0 16 31
  * set the trim pins from the code
  let rest = $code
  foreach bit 4 3 2 1 0
    let weight = 2^$bit
    let level = floor(rest/weight)
    let rest = rest - level*weight
    let drive = level*supply
    alter vtrim$bit dc = $&drive
  end

  * sweep temperature over the box
  dc temp -40 125 5
  if length(v(xtop.vbg)) < 34
    echo "error: the temperature sweep stopped early at code $code"
    quit 1
  end
  let vbg_low = vecmin(v(xtop.vbg))
  if vbg_low < 1.0
    echo "error: the core does not regulate over the sweep at code $code, vbg = $&vbg_low V"
    quit 1
  end
  let vbg_span = vecmax(v(xtop.vbg)) - vbg_low
  let vout_span = vecmax(v(vout)) - vecmin(v(vout))
  set vbg_span = "$&vbg_span"
  set vout_span = "$&vout_span"

  * take the nominal at 27 C
  dc temp 27 27 1
  let vbg_nominal = v(xtop.vbg)
  let vout_nominal = v(vout)
  let tc_vbg = $vbg_span/(vbg_nominal*165)*1e6
  let tc_vout = $vout_span/(vout_nominal*165)*1e6
  set vbg_c$code = "$&vbg_nominal"
  set vout_c$code = "$&vout_nominal"
  set tc_vbg_c$code = "$&tc_vbg"
  set tc_vout_c$code = "$&tc_vout"
end

echo "vbg_c0_v = $vbg_c0"
echo "vbg_c16_v = $vbg_c16"
echo "vbg_c31_v = $vbg_c31"
echo "vout_c0_v = $vout_c0"
echo "vout_c16_v = $vout_c16"
echo "vout_c31_v = $vout_c31"
echo "tc_vbg_c0_ppm = $tc_vbg_c0"
echo "tc_vbg_c16_ppm = $tc_vbg_c16"
echo "tc_vbg_c31_ppm = $tc_vbg_c31"
echo "tc_vout_c16_ppm = $tc_vout_c16"
.endc

.end
