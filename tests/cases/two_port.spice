known two-ports between two 50 ohm ports
.include ../../benches/common/port.spice

* series 50 ohm
vsrc1 src1 0 dc 0 ac 1
xport1 src1 p1 port
rseries p1 p2 50
xport2 src2 p2 port
vsrc2 src2 0 dc 0 ac 0

* matched 6.02 dB tee attenuator
vsrc3 src3 0 dc 0 ac 1
xport3 src3 p3 port
rtee_in p3 tee 16.6667
rtee_shunt tee 0 66.6667
rtee_out tee p4 16.6667
xport4 src4 p4 port
vsrc4 src4 0 dc 0 ac 0

.control
set wr_vecnames
set wr_singlescale
ac lin 3 1e9 3e9
wrdata series_port1.txt v(src1) v(p1) v(p2) v(src3) v(p3) v(p4)
alter @vsrc1[acmag] = 0
alter @vsrc2[acmag] = 1
alter @vsrc3[acmag] = 0
alter @vsrc4[acmag] = 1
ac lin 3 1e9 3e9
wrdata series_port2.txt v(src2) v(p1) v(p2) v(src4) v(p3) v(p4)
.endc
.end
