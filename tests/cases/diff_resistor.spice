antiphase ports into 2 x 50 ohm, into an open, and with drive slips
.include ../../benches/common/port.spice

* 5 mA supply for the bias check
vsupply vdd 0 1.8
rsupply vdd 0 360

* two 50 ohm halves in antiphase, each into 50 ohm
vsrc_p src_p 0 dc 0 ac 1
vsrc_n src_n 0 dc 0 ac 1 180
xport_p src_p mix_p port
xport_n src_n mix_n port
rload_p mix_p 0 50
rload_n mix_n 0 50

.control
set wr_vecnames
set wr_singlescale
op
wrdata op.txt i(vsupply)

* matched loads, at 290 K and at 125 C
option temp=16.85
ac lin 3 2.40e9 2.48e9
wrdata gain_matched.txt v(src_p) v(src_n) v(mix_p) v(mix_n)
noise v(mix_p, mix_n) vsrc_p lin 3 2.40e9 2.48e9
setplot noise1
wrdata noise_290k.txt onoise_spectrum
setplot const
option temp=125
noise v(mix_p, mix_n) vsrc_p lin 3 2.40e9 2.48e9
setplot noise3
wrdata noise_398k.txt onoise_spectrum
setplot const

* drive slips: second source off, its polarity swapped, its amplitude halved
alter @vsrc_n[acmag] = 0
ac lin 3 2.40e9 2.48e9
wrdata gain_second_off.txt v(src_p) v(src_n) v(mix_p) v(mix_n)
alter @vsrc_n[acmag] = 1
alter @vsrc_n[acphase] = 0
ac lin 3 2.40e9 2.48e9
wrdata gain_swapped.txt v(src_p) v(src_n) v(mix_p) v(mix_n)
alter @vsrc_n[acmag] = 0.5
alter @vsrc_n[acphase] = 180
ac lin 3 2.40e9 2.48e9
wrdata gain_half.txt v(src_p) v(src_n) v(mix_p) v(mix_n)

* open outputs
alter @vsrc_n[acmag] = 1
alter @rload_p[resistance] = 1e12
alter @rload_n[resistance] = 1e12
ac lin 3 2.40e9 2.48e9
wrdata gain_open.txt v(src_p) v(src_n) v(mix_p) v(mix_n)
.endc
.end
