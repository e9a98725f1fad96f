lialna_diff S-parameters, four single-ended ports
.include ../../ip/lialna_diff.spice
.include ../common/package.spice
.include ../common/port.spice

* supply and enable
vsupply vdd 0 {vdd}
venable en_drive 0 {vdd}
renable en_drive en 1k

* input ports through the package, output ports at the macro
vsrc_p_in src_p_in 0 dc 0 ac 1
vsrc_n_in src_n_in 0 dc 0 ac 0
vsrc_p_out src_p_out 0 dc 0 ac 0
vsrc_n_out src_n_out 0 dc 0 ac 0
xport_p_in src_p_in p_in port
xport_n_in src_n_in n_in port
xport_p_out src_p_out p_out port
xport_n_out src_n_out n_out port
xpackage_p p_in pad_p 0 package
xpackage_n n_in pad_n 0 package
xdut pad_p pad_n p_out n_out en vdd 0 0 lialna_diff

.control
set wr_vecnames
set wr_singlescale
op
wrdata op.txt i(vsupply)

* drive each port in turn, over the band and wide
ac lin 17 2.40e9 2.48e9
wrdata band_p_in.txt v(src_p_in) v(src_n_in) v(src_p_out) v(src_n_out) v(p_in) v(n_in) v(p_out) v(n_out)
ac dec 100 0.1e9 10e9
wrdata wide_p_in.txt v(src_p_in) v(src_n_in) v(src_p_out) v(src_n_out) v(p_in) v(n_in) v(p_out) v(n_out)

alter @vsrc_p_in[acmag] = 0
alter @vsrc_n_in[acmag] = 1
ac lin 17 2.40e9 2.48e9
wrdata band_n_in.txt v(src_p_in) v(src_n_in) v(src_p_out) v(src_n_out) v(p_in) v(n_in) v(p_out) v(n_out)
ac dec 100 0.1e9 10e9
wrdata wide_n_in.txt v(src_p_in) v(src_n_in) v(src_p_out) v(src_n_out) v(p_in) v(n_in) v(p_out) v(n_out)

alter @vsrc_n_in[acmag] = 0
alter @vsrc_p_out[acmag] = 1
ac lin 17 2.40e9 2.48e9
wrdata band_p_out.txt v(src_p_in) v(src_n_in) v(src_p_out) v(src_n_out) v(p_in) v(n_in) v(p_out) v(n_out)
ac dec 100 0.1e9 10e9
wrdata wide_p_out.txt v(src_p_in) v(src_n_in) v(src_p_out) v(src_n_out) v(p_in) v(n_in) v(p_out) v(n_out)

alter @vsrc_p_out[acmag] = 0
alter @vsrc_n_out[acmag] = 1
ac lin 17 2.40e9 2.48e9
wrdata band_n_out.txt v(src_p_in) v(src_n_in) v(src_p_out) v(src_n_out) v(p_in) v(n_in) v(p_out) v(n_out)
ac dec 100 0.1e9 10e9
wrdata wide_n_out.txt v(src_p_in) v(src_n_in) v(src_p_out) v(src_n_out) v(p_in) v(n_in) v(p_out) v(n_out)
.endc
.end
