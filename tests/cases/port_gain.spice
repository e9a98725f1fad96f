port into a matched load and into an open
.include ../../benches/common/port.spice

vsrc src 0 dc 0 ac 1
xmatched src matched port
rload matched 0 50
xopen src open port

.control
set wr_vecnames
set wr_singlescale
ac lin 3 2.40e9 2.48e9
wrdata port_gain.txt v(src) v(matched) v(open)
.endc
.end
