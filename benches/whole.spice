lialna whole macro, enable then a tone
.include ../ip/lialna.spice
.include common/package.spice
.include common/port.spice
.include common/mixer_load.spice

* supply on, enable through 1 kohm with a 1 ns edge
vsupply vdd 0 {vdd}
venable en_drive 0 pwl(0 0 0.1u 0 0.101u {vdd})
renable en_drive en 1k
vlo_on lo_on 0 {vdd}
vlo_off lo_off 0 0

* -40 dBm available at 2.44 GHz from 8 us, 6.325 mV peak open-circuit
vsrc src 0 dc 0 sin(0 6.325m 2.44g 8u)
xport src p1 port
xpackage p1 pad 0 package
xdut pad mix en vdd 0 0 lialna
xmixer mix lo_on lo_off 0 mixer_load

* fine steps only over the tone, coarse ones while the bias starts
* Breakpoint pairs every 40 ps hold the tone fit within 0.01 dB of 5 ps pairs at a quarter of
* the points. Without them the step control alone reads the gain 0.7 dB low.
vstep step 0 pulse(0 1 8u 1p 1p 18p 40p)
rstep step 0 1k

.control
set wr_vecnames
set wr_singlescale
tran 1p 8.04u 7.99u 10n
wrdata whole.txt v(src) v(mix) v(vdd) i(vsupply)
.endc
.end
