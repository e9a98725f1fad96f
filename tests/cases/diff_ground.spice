balanced four-port with its output side on a 0.5 nH ground wire
.include ../../benches/common/port.spice

* 5 mA supply for the bias check
vsupply vdd 0 1.8
rsupply vdd 0 360

* series 50 ohm in each half, 100 ohm across the inputs, output sources on the chip's ground
vsrc_p_in src_p_in 0 dc 0 ac 1
vsrc_n_in src_n_in 0 dc 0 ac 0
vsrc_p_out src_p_out chip_s dc 0 ac 0
vsrc_n_out src_n_out chip_s dc 0 ac 0
xport_p_in src_p_in p_in port
xport_n_in src_n_in n_in port
xport_p_out src_p_out p_out port
xport_n_out src_n_out n_out port
racross p_in n_in 100
rseries_p p_in p_out 50
rseries_n n_in n_out 50

* output ports on the chip's ground, 0.5 nH from the board's
lground chip_s 0 0.5n

.control
set wr_vecnames
set wr_singlescale
op
wrdata op.txt i(vsupply)

ac lin 3 2.40e9 2.48e9
wrdata band_p_in.txt v(src_p_in) v(src_n_in) v(src_p_out) v(src_n_out) v(p_in) v(n_in) v(p_out) v(n_out) v(chip_s)
ac dec 5 0.1e9 10e9
wrdata wide_p_in.txt v(src_p_in) v(src_n_in) v(src_p_out) v(src_n_out) v(p_in) v(n_in) v(p_out) v(n_out) v(chip_s)

alter @vsrc_p_in[acmag] = 0
alter @vsrc_n_in[acmag] = 1
ac lin 3 2.40e9 2.48e9
wrdata band_n_in.txt v(src_p_in) v(src_n_in) v(src_p_out) v(src_n_out) v(p_in) v(n_in) v(p_out) v(n_out) v(chip_s)
ac dec 5 0.1e9 10e9
wrdata wide_n_in.txt v(src_p_in) v(src_n_in) v(src_p_out) v(src_n_out) v(p_in) v(n_in) v(p_out) v(n_out) v(chip_s)

alter @vsrc_n_in[acmag] = 0
alter @vsrc_p_out[acmag] = 1
ac lin 3 2.40e9 2.48e9
wrdata band_p_out.txt v(src_p_in) v(src_n_in) v(src_p_out) v(src_n_out) v(p_in) v(n_in) v(p_out) v(n_out) v(chip_s)
ac dec 5 0.1e9 10e9
wrdata wide_p_out.txt v(src_p_in) v(src_n_in) v(src_p_out) v(src_n_out) v(p_in) v(n_in) v(p_out) v(n_out) v(chip_s)

alter @vsrc_p_out[acmag] = 0
alter @vsrc_n_out[acmag] = 1
ac lin 3 2.40e9 2.48e9
wrdata band_n_out.txt v(src_p_in) v(src_n_in) v(src_p_out) v(src_n_out) v(p_in) v(n_in) v(p_out) v(n_out) v(chip_s)
ac dec 5 0.1e9 10e9
wrdata wide_n_out.txt v(src_p_in) v(src_n_in) v(src_p_out) v(src_n_out) v(p_in) v(n_in) v(p_out) v(n_out) v(chip_s)
.endc
.end
