lialna S-parameters
.include ../ip/lialna.spice
.include common/package.spice
.include common/port.spice

* supply and enable
vsupply vdd 0 {vdd}
venable en_drive 0 {vdd}
renable en_drive en 1k

* port 1 through the package, port 2 at the output
vsrc1 src1 0 dc 0 ac 1
xport1 src1 p1 port
xpackage p1 pad 0 package
xdut pad p2 en vdd 0 0 lialna
xport2 src2 p2 port
vsrc2 src2 0 dc 0 ac 0

.control
set wr_vecnames
set wr_singlescale
op
wrdata op.txt i(vsupply)

* drive port 1
ac lin 17 2.40e9 2.48e9
wrdata sp_band.txt v(src1) v(p1) v(p2)
ac dec 100 0.1e9 10e9
wrdata sp_port1.txt v(src1) v(p1) v(p2)

* drive port 2
alter @vsrc1[acmag] = 0
alter @vsrc2[acmag] = 1
ac dec 100 0.1e9 10e9
wrdata sp_port2.txt v(src2) v(p1) v(p2)
.endc
.end
