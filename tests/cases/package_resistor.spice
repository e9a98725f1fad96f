50 ohm at the pad on a 0.25 nH ground wire
.include ../../benches/common/package.spice
.include ../../benches/common/port.spice
.include ../../benches/common/bondwire.spice
.include ../../ip/ind_q10.spice

* port on the board's ground, resistor and pad on the chip's
vsrc1 src1 0 dc 0 ac 1
xport1 src1 p1 port
xpackage p1 pad chip package
rload pad chip 50
xground chip 0 bondwire l=0.25n r=0.0375

.control
set wr_vecnames
set wr_singlescale
ac lin 3 2.40e9 2.48e9
wrdata sp_band.txt v(src1) v(p1) v(chip)
.endc
.end
