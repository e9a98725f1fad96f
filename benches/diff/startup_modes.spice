lialna_diff start-up with en tied to the supply, then an enable pulse
.include ../../ip/lialna_diff.spice
.include ../common/package.spice
.include ../common/port.spice
.include ../common/mixer_load.spice

* supply ramp over 100 us; en follows it through 1 kohm, then drops for 2 us from 115 us
vsupply vdd 0 pwl(0 0 100u {vdd})
venable en_drive 0 pwl(0 0 100u {vdd} 115u {vdd} 115.001u 0 117u 0 117.001u {vdd})
renable en_drive en 1k
vlo_on lo_on 0 pwl(0 0 100u {vdd})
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
save v(en) i(vsupply)
tran 10n 127u 0 20n
wrdata startup_modes.txt v(en) i(vsupply)
.endc
.end
