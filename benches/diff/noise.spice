lialna_diff noise figure into the mixer loads
.include ../../ip/lialna_diff.spice
.include ../common/package.spice
.include ../common/port.spice
.include ../common/mixer_load.spice

* KLU gives wrong .noise results
.options sparse

* supply, enable and LO levels
vsupply vdd 0 {vdd}
venable en_drive 0 {vdd}
renable en_drive en 1k
vlo_on lo_on 0 {vdd}
vlo_off lo_off 0 0

* ports in antiphase, packages, macro, a mixer on each output
vsrc_p src_p 0 dc 0 ac 1
vsrc_n src_n 0 dc 0 ac 1 180
xport_p src_p p_in port
xport_n src_n n_in port
xpackage_p p_in pad_p 0 package
xpackage_n n_in pad_n 0 package
xdut pad_p pad_n mix_p mix_n en vdd 0 0 lialna_diff
xmixer_p mix_p lo_on lo_off 0 mixer_load
xmixer_n mix_n lo_on lo_off 0 mixer_load

.control
set wr_vecnames
set wr_singlescale
op
wrdata op.txt i(vsupply)

* transfer from the differential source, then the output noise
* .noise refers its input noise to vsrc_p alone, so only the output noise is kept and the
* post script refers it to v(src_p) - v(src_n) through this transfer.
ac lin 9 2.40e9 2.48e9
wrdata noise_gain.txt v(src_p) v(src_n) v(mix_p) v(mix_n)
noise v(mix_p, mix_n) vsrc_p lin 9 2.40e9 2.48e9
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end
