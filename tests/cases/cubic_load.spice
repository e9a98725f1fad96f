cubic shunt conductance under two tones
* 100 ohm, 1 pF and a cubic conductance of 0.05 A/V^3, driven by two 0.5 mA tones

itone1 0 n dc 0 ac 1 sin(0 0.5m 2.40g)
itone2 0 n dc 0 sin(0 0.5m 2.44g)
rload n 0 100
cload n 0 1p
bcubic n 0 i=0.05*v(n)*v(n)*v(n)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
ac lin 4 2.36g 2.48g
wrdata cubic_ac.txt v(n)
tran 2p 35n 0 2p
wrdata cubic_tran.txt v(n)
.endc
.end
