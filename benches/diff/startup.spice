lialna_diff start-up and standby
.include ../../ip/lialna_diff.spice
.include ../common/package.spice
.include ../common/port.spice
.include ../common/mixer_load.spice

* supply ramp, then enable through 1 kohm with a 1 ns edge
vsupply vdd 0 pwl(0 0 1u {vdd})
venable en_drive 0 pwl(0 0 5u 0 5.001u {vdd})
renable en_drive en 1k
vlo_on lo_on 0 pwl(0 0 1u {vdd})
vlo_off lo_off 0 0

* quiet ports, packages, macro, mixers
vsrc_p src_p 0 0
vsrc_n src_n 0 0
xport_p src_p p1_p port
xport_n src_n p1_n port
xpackage_p p1_p pad_p 0 package
xpackage_n p1_n pad_n 0 package
xdut pad_p pad_n mix_p mix_n en vdd 0 0 lialna_diff
xmixer_p mix_p lo_on lo_off 0 mixer_load
xmixer_n mix_n lo_on lo_off 0 mixer_load

.control
set wr_vecnames
set wr_singlescale
tran 1n 15u 0 10n
wrdata startup.txt v(en) i(vsupply)
.endc
.end
