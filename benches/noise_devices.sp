* Keelgap noise contributions of every device, 1.2 V range

.include spice/keelgap.spice

vsup vsupply 0 dc {vdd} ac 1
rsup vsupply vdd 1
.param en_level=1
een en_drive 0 vsupply 0 {en_level}
ren en_drive en 1k
.param range=1
erange range_drive 0 vsupply 0 {range}
rrange range_drive range 1k
.param code=16
.include benches/trim_code.inc

xtop vdd 0 vout en range trim4 trim3 trim2 trim1 trim0 keelgap
cload vout 0 10p

.control
op

* refuse a start-up that stayed in the zero-current state
let vout_op = v(vout)
if ( vout_op < 1.1 ) | ( vout_op > 1.3 )
  echo "error: operating point has vout = $&vout_op V"
  quit 1
end

noise v(vout) vsup dec 20 10 100k 1
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum
setplot noise2
print all > noise_totals.txt

* the same in three bands, for the filter's budget
noise v(vout) vsup dec 20 10 1k 1
setplot noise4
print all > noise_totals_10_1k.txt
noise v(vout) vsup dec 20 1k 10k 1
setplot noise6
print all > noise_totals_1k_10k.txt
noise v(vout) vsup dec 20 10k 100k 1
setplot noise8
print all > noise_totals_10k_100k.txt
.endc

.end
