* Keelgap load regulation and load steps of 20 uA at {range}, code 16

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
* The transient draws 20 uA from 5 us to 25 us and pushes 20 uA in from 45 us to 65 us, with 100 ns edges.
.param load = 20u
vload vout load_node 0
iload load_node 0 dc 0 pwl(0 0 5u 0 5.1u {load} 25u {load} 25.1u 0 45u 0 45.1u {-load} 65u {-load} 65.1u 0 85u 0)

.control
save v(vout) v(range) v(vdd) i(vload)

* sweep the load from none to 20 uA drawn, then to 20 uA pushed in
dc iload 0 20u 20u
set drawn_plot = $curplot
dc iload 0 -20u -20u
let drawn = {$drawn_plot}.v(vout)
let pushed = v(vout)
if ( length(drawn) ne 2 ) | ( length(pushed) ne 2 )
  echo "error: a load sweep stopped early"
  quit 1
end

* refuse an output that does not regulate with no load
let nominal = 0.9 + 0.3 * (v(range)[0] gt 0.5 * v(vdd)[0])
let vout_none = drawn[0]
if abs(vout_none - nominal) gt 0.05 * nominal
  echo "error: the output with no load is $&vout_none V"
  quit 1
end
let load_dc_mv = 1e3 * abs(drawn[1] - vout_none)
let change_pushed = 1e3 * abs(pushed[1] - pushed[0])
if change_pushed gt load_dc_mv
  let load_dc_mv = change_pushed
end
echo "vout_no_load_v = $&vout_none"
echo "load_dc_mv = $&load_dc_mv"

* step the load
tran 10n 85u 0 50n

* write the waveform for the post step and the datasheet, with one time column
set wr_singlescale
wrdata load_wave.txt v(vout) i(vload)
.endc

.end
