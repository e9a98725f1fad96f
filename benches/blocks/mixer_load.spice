* Mixer load impedance
.include ../common/mixer_load.spice

* drive in at 0 V DC, LO on at vdd
vin in 0 dc 0 ac 1
vlo lo_on 0 {vdd}
xmix in lo_on 0 0 mixer_load

* check one IF resistor and one IF MIM alone
vr rtest 0 1
xrcheck rtest 0 0 sky130_fd_pr__res_high_po w=0.69 l=41.3
vc ctest 0 dc 0 ac 1
xccheck ctest 0 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

.control

* find the switch resistance at 0 V across it
op
let ron = 1/@m.xmix.xon.msky130_fd_pr__nfet_01v8[gds]
let r_if = 1/abs(i(vr))
print ron r_if

* convert the input admittance to parallel R and C
ac lin 1 2.44e9 2.44e9
let w = 2*pi*2.44e9
let y = -i(vin)
let rpar = 1/real(y)
let cpar = imag(y)/w
let c_if = imag(-i(vc))/w
print rpar cpar c_if
.endc
.end
