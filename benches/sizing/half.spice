lialna_diff half stage in differential mode
.include ../../ip/lialna_diff.spice
.include ../common/package.spice
.include ../common/port.spice
.include ../common/mixer_load.spice

* KLU gives wrong .noise results
.options sparse

* The common node is held at ground, so each half sees the differential mode alone. The p half
* is driven from one 50 ohm port and the n half rests on its own terminations, which makes
* every figure below that of the differential pair referred to 100 ohm. Note that vbias and vcas
* here carry the p half's signal, which cancels in the pair, so the gain reads about 0.07 dB under
* the differential gain deck.

* gain and noise copy, into the mixer loads
vsupply vdd 0 {vdd}
venable en_drive 0 {vdd}
renable en_drive en 1k
vlo_on lo_on 0 {vdd}
vlo_off lo_off 0 0
vsrc src 0 dc 0 ac 1
vrest rest 0 dc 0 ac 0
xport src p1 port
xport_rest rest p1_rest port
xpackage p1 pad 0 package
xpackage_rest p1_rest pad_rest 0 package
xdut pad pad_rest mix mix_rest en vdd 0 0 lialna_diff
xmixer mix lo_on lo_off 0 mixer_load
xmixer_rest mix_rest lo_on lo_off 0 mixer_load

* S-parameter copy, 50 ohm at every port
vsupply_sp vdd_sp 0 {vdd}
renable_sp en_drive en_sp 1k
vsrc1 src1 0 dc 0 ac 1
vsrc2 src2 0 dc 0 ac 0
xport1 src1 sp1 port
xport2 src2 sp2 port
xport1_rest rest sp1_rest port
xport2_rest rest sp2_rest port
xpackage1 sp1 pad_sp 0 package
xpackage1_rest sp1_rest pad_sp_rest 0 package
xsparam pad_sp pad_sp_rest sp2 sp2_rest en_sp vdd_sp 0 0 lialna_diff

.control
set numdgt=5
let boltzmann = 1.380649e-23
let t0 = 290
let z0 = 50

* operating point, both halves and the bias
op
let supply_ma = -i(vsupply)*1e3
let power_mw = supply_ma*v(vdd)
let m1_drain = v(xdut.xcore.mid_p)
print supply_ma power_mw m1_drain

* gain into one mixer load and S11 over the band
ac lin 9 2.40e9 2.48e9
let gain = mag(v(mix))/(mag(v(src))/2)
let gain_db = 20*log10(gain[4])
let reflection = 2*v(sp1)/v(src1) - 1
let s11_db = vecmax(20*log10(mag(reflection)))
let s21_db = 20*log10(mag(2*v(sp2)[4]/v(src1)[4]))
print gain_db s11_db s21_db

* noise figure over the band, referred to a 290 K source
noise v(mix) vsrc lin 9 2.40e9 2.48e9
setplot noise1
let nf_db = vecmax(10*log10(1 + inoise_spectrum^2/(4*boltzmann*t0*z0)))
print nf_db
setplot ac1

* stability factor mu from 0.1 to 10 GHz, one port driven at a time
ac dec 100 0.1e9 10e9
let s11 = 2*v(sp1)/v(src1) - 1
let s21 = 2*v(sp2)/v(src1)
alter @vsrc1[acmag] = 0
alter @vsrc2[acmag] = 1
ac dec 100 0.1e9 10e9
let s12 = 2*v(sp1)/v(src2)
let s22 = 2*v(sp2)/v(src2) - 1
let delta = ac2.s11*s22 - s12*ac2.s21
let s11_conj = real(ac2.s11) - j(imag(ac2.s11))
let mu = (1 - mag(ac2.s11)^2)/(mag(s22 - delta*s11_conj) + mag(s12*ac2.s21))
let mu_min = vecmin(mu)
print mu_min
.endc
.end
