* RC network for the wrdata reader cases
* Run in tests/cases with ngspice -b rc_wrdata.sp to remake rc_psrr_ac.txt and rc_noise_spectrum.txt.
vdd vdd 0 dc 1.8 ac 1
r1 vdd vout 1k
c1 vout 0 1n
r2 vout 0 10k
.control
ac dec 20 1 10meg
wrdata rc_psrr_ac.txt v(vout)
noise v(vout) vdd dec 20 1 10meg
setplot noise1
wrdata rc_noise_spectrum.txt onoise_spectrum
.endc
.end
