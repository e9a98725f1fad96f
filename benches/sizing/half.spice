lialna_diff pair in differential mode
.include ../../ip/lialna_diff.spice
.include ../common/package.spice
.include ../common/port.spice
.include ../common/mixer_load.spice

* KLU gives wrong .noise results
.options sparse

* Both halves are driven in antiphase, so the pair runs in the differential mode and the feed
* resistor, vbias and vcas carry no signal. Gain and noise are referred to the 100 ohm
* differential source, and the S-parameters are differential-mode.

* gain and noise copy, into the mixer loads
vsupply vdd 0 {vdd}
venable en_drive 0 {vdd}
renable en_drive en 1k
vlo_on lo_on 0 {vdd}
vlo_off lo_off 0 0
vsrc_p src_p 0 dc 0 ac 1
vsrc_n src_n 0 dc 0 ac 1 180
xport_p src_p p_in port
xport_n src_n n_in port
xpackage_p p_in pad_p 0 package
xpackage_n n_in pad_n 0 package
xdut pad_p pad_n mix_p mix_n en vdd 0 0 lialna_diff
xmixer_p mix_p lo_on lo_off 0 mixer_load
xmixer_n mix_n lo_on lo_off 0 mixer_load

* S-parameter copy, 50 ohm at every port, outputs at the macro
vsupply_sp vdd_sp 0 {vdd}
renable_sp en_drive en_sp 1k
vsrc_in_p src_in_p 0 dc 0 ac 1
vsrc_in_n src_in_n 0 dc 0 ac 1 180
vsrc_out_p src_out_p 0 dc 0 ac 0
vsrc_out_n src_out_n 0 dc 0 ac 0 180
xport_in_p src_in_p sp_in_p port
xport_in_n src_in_n sp_in_n port
xport_out_p src_out_p sp_out_p port
xport_out_n src_out_n sp_out_n port
xpackage_in_p sp_in_p pad_sp_p 0 package
xpackage_in_n sp_in_n pad_sp_n 0 package
xsparam pad_sp_p pad_sp_n sp_out_p sp_out_n en_sp vdd_sp 0 0 lialna_diff

.control
set numdgt=5
let boltzmann = 1.380649e-23
let t0 = 290
let z_diff = 100

* operating point and the feed's headroom
op
let supply_ma = -i(vsupply)*1e3
let power_mw = supply_ma*v(vdd)
let m1_drain = v(xdut.xcore.mid_p)
let feed_drop_v = v(vdd) - v(xdut.feed)
let m2_vds = v(xdut.drain_p) - v(xdut.xcore.mid_p)
print supply_ma power_mw m1_drain feed_drop_v m2_vds

* gain from the differential available voltage
ac lin 9 2.40e9 2.48e9
let transfer = mag((v(mix_p) - v(mix_n))/(v(src_p) - v(src_n)))
let gain_db = 20*log10(2*transfer[4])
print gain_db

* output noise referred to the differential source through the transfer
* .noise refers its input noise to vsrc_p alone, so only the output noise is used.
noise v(mix_p, mix_n) vsrc_p lin 9 2.40e9 2.48e9
setplot noise1
let nf_db = vecmax(10*log10(1 + (onoise_spectrum/ac1.transfer)^2/(4*boltzmann*t0*z_diff)))
print nf_db

* Sdd11 over the band and Sdd21 at 2.44 GHz
ac lin 17 2.40e9 2.48e9
let drive = v(src_in_p) - v(src_in_n)
let sdd11 = 2*(v(sp_in_p) - v(sp_in_n))/drive - 1
let s11_db = vecmax(20*log10(mag(sdd11)))
let s21_db = 20*log10(mag(2*(v(sp_out_p)[8] - v(sp_out_n)[8])/drive[8]))
print s11_db s21_db

* differential mu from 0.1 to 10 GHz, inputs then outputs driven in antiphase
ac dec 100 0.1e9 10e9
let drive_in = v(src_in_p) - v(src_in_n)
let sdd11 = 2*(v(sp_in_p) - v(sp_in_n))/drive_in - 1
let sdd21 = 2*(v(sp_out_p) - v(sp_out_n))/drive_in
alter @vsrc_in_p[acmag] = 0
alter @vsrc_in_n[acmag] = 0
alter @vsrc_out_p[acmag] = 1
alter @vsrc_out_n[acmag] = 1
ac dec 100 0.1e9 10e9
let drive_out = v(src_out_p) - v(src_out_n)
let sdd12 = 2*(v(sp_in_p) - v(sp_in_n))/drive_out
let sdd22 = 2*(v(sp_out_p) - v(sp_out_n))/drive_out - 1
let delta = ac3.sdd11*sdd22 - sdd12*ac3.sdd21
let sdd11_conj = real(ac3.sdd11) - j(imag(ac3.sdd11))
let mu = (1 - mag(ac3.sdd11)^2)/(mag(sdd22 - delta*sdd11_conj) + mag(sdd12*ac3.sdd21))
let mu_min = vecmin(mu)
print mu_min
.endc
.end
