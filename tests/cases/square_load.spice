square-law current under two tones
* 0.3 A/V^2 of a two-tone voltage of 20 mV a tone, into 100 ohm and 1 pF

vtone1 g1 0 dc 0 sin(0 20m 2.40g)
vtone2 g g1 dc 0 sin(0 20m 2.44g)
bsquare 0 n i=0.3*v(g)*v(g)
itest 0 n dc 0 ac 1
rload n 0 100
cload n 0 1p

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
ac lin 1 4.84g 4.84g
wrdata square_ac.txt v(n)
tran 2p 35n 0 2p
wrdata square_tran.txt v(g) v(n)
.endc
.end
