lialna noise figure into the mixer load
.include ../ip/lialna.spice
.include common/package.spice
.include common/port.spice
.include common/mixer_load.spice

* KLU gives wrong .noise results
.options sparse

* supply, enable and LO levels
vsupply vdd 0 {vdd}
venable en_drive 0 {vdd}
renable en_drive en 1k
vlo_on lo_on 0 {vdd}
vlo_off lo_off 0 0

* port, package, macro, mixer
vsrc src 0 dc 0 ac 1
xport src p1 port
xpackage p1 pad 0 package
xdut pad mix en vdd 0 0 lialna
xmixer mix lo_on lo_off 0 mixer_load

.control
set wr_vecnames
set wr_singlescale
op
wrdata op.txt i(vsupply)
noise v(mix) vsrc lin 9 2.40e9 2.48e9
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
