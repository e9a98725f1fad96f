lialna_diff whole macro, enable then a differential tone
.include ../../ip/lialna_diff.spice
.include ../common/package.spice
.include ../common/port.spice
.include ../common/mixer_load.spice

* supply on, enable through 1 kohm with a 1 ns edge
vsupply vdd 0 {vdd}
venable en_drive 0 pwl(0 0 0.1u 0 0.101u {vdd})
renable en_drive en 1k
vlo_on lo_on 0 {vdd}
vlo_off lo_off 0 0

* -40 dBm available at 2.44 GHz from 8 us, in antiphase
* Each side carries 4.472 mV peak open-circuit, -43 dBm available from its 50 ohm port.
vsrc_p src_p 0 dc 0 sin(0 4.472m 2.44g 8u)
vsrc_n src_n 0 dc 0 sin(0 -4.472m 2.44g 8u)
xport_p src_p p1_p port
xport_n src_n p1_n port
xpackage_p p1_p pad_p 0 package
xpackage_n p1_n pad_n 0 package
xdut pad_p pad_n mix_p mix_n en vdd 0 0 lialna_diff
xmixer_p mix_p lo_on lo_off 0 mixer_load
xmixer_n mix_n lo_on lo_off 0 mixer_load

* fine steps only over the tone, coarse ones while the bias starts
* Breakpoint pairs every 40 ps read the gain within 0.01 dB of 5 ps pairs, in a seventh of the
* time.
vstep step 0 pulse(0 1 8u 1p 1p 18p 40p)
rstep step 0 1k

.control
set wr_vecnames
set wr_singlescale
tran 1p 8.04u 7.99u 10n
wrdata whole.txt v(src_p) v(src_n) v(mix_p) v(mix_n) v(vdd) i(vsupply)
.endc
.end
