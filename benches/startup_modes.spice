lialna start-up with en tied to the supply, then an enable pulse
.include ../ip/lialna.spice
.include common/package.spice
.include common/port.spice
.include common/mixer_load.spice

* supply ramp over 100 us; en follows it through 1 kohm, then drops for 2 us from 115 us
vsupply vdd 0 pwl(0 0 100u {vdd})
venable en_drive 0 pwl(0 0 100u {vdd} 115u {vdd} 115.001u 0 117u 0 117.001u {vdd})
renable en_drive en 1k
vlo_on lo_on 0 pwl(0 0 100u {vdd})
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
save v(en) i(vsupply)
tran 10n 127u 0 20n
wrdata startup_modes.txt v(en) i(vsupply)
.endc
.end
