lialna start-up and standby
.include ../ip/lialna.spice
.include common/package.spice
.include common/port.spice
.include common/mixer_load.spice

* supply ramp, then enable through 1 kohm with a 1 ns edge
vsupply vdd 0 pwl(0 0 1u {vdd})
venable en_drive 0 pwl(0 0 5u 0 5.001u {vdd})
renable en_drive en 1k
vlo_on lo_on 0 pwl(0 0 1u {vdd})
vlo_off lo_off 0 0

* quiet port, package, macro, mixer
vsrc src 0 0
xport src p1 port
xpackage p1 pad 0 package
xdut pad mix en vdd 0 0 lialna
xmixer mix lo_on lo_off 0 mixer_load

.control
set wr_vecnames
set wr_singlescale
tran 1n 15u 0 10n
wrdata startup.txt v(en) i(vsupply)
.endc
.end
