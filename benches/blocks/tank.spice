* Tank transimpedance into the mixer load
.include ../../ip/ind_q10.spice
.include ../../ip/lna_tank.spice
.include ../common/mixer_load.spice

* supplies and LO levels
vsup vdd 0 {vdd}
vlo lo_on 0 {vdd}

* tank, Lout and mixer
xlout vdd drain ind_q10 l=4n
xtank drain in vdd 0 lna_tank
xmix in lo_on 0 0 mixer_load

* drain wiring estimate
cwire drain 0 40f

* cascode stand-in, fed 5.4 mA from an ideal sink at its source
vcas vcas 0 1.3
xm2 drain vcas source 0 sky130_fd_pr__nfet_01v8 l=0.15 w=288 nf=96 ad=41.76 as=42.63 pd=315.84 ps=322.42
isink source 0 5.4m

* unit current into the drain
idrive 0 drain dc 0 ac 1

* one resistor unit for the ratio
vunit unit 0 1
xunit unit 0 0 sky130_fd_pr__res_high_po w=5.73 l=4

.control
op
let r_unit = 1/abs(i(vunit))
let lout_drop = v(vdd)-v(drain)
let in_dc = v(in)
print r_unit lout_drop in_dc
ac lin 2001 1.5e9 3.5e9
let zt = mag(v(in))
let zdrain = mag(v(drain))
meas ac zt_244 find zt at=2.44e9
meas ac zt_240 find zt at=2.40e9
meas ac zt_248 find zt at=2.48e9
meas ac zdrain_244 find zdrain at=2.44e9
meas ac zt_peak max zt

* take the peak where the slope of Z_T changes sign
let slope = real(deriv(zt))
meas ac peak_hz when slope=0 fall=1
let zt_ratio = zt_244/op1.r_unit
print zt_ratio
.endc
.end
