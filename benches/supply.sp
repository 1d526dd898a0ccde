* Keelgap idle supply current at {range}, code 16

.include spice/keelgap.spice

* supply ramp, 10 us
vsup vsupply 0 pwl(0 0 10u {vdd})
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
tran 0.1u 200u 0 0.5u

* average the settled current, and check that the output came up
* A failed measure leaves its vector alone, so each one starts at an impossible value.
let idd = 1
let vout_end = -1
meas tran idd avg i(vsup) from=150u to=200u
meas tran vout_end avg v(vout) from=190u to=200u
if idd > 0
  echo "error: the supply current was not measured"
  quit 1
end
if vout_end < 0.8
  echo "error: output did not come up, vout = $&vout_end V"
  quit 1
end
let idd_ua = -idd*1e6
echo "idd_ua = $&idd_ua"
.endc

.end
