lna_tank peak with a fixed coil
.include ../../ip/ind_q10.spice
.include ../../ip/lna_tank.spice
.include ../common/mixer_load.spice

* supply and LO level
vsupply vdd 0 {vdd}
vlo lo_on 0 {vdd}

* coil, tank and mixer
xlout vdd drain ind_q10 l=4n
xtank drain out vdd 0 lna_tank
xmixer out lo_on 0 0 mixer_load

* core's drain at tt, from its extraction biased in the macro
cdrain drain 0 232f
rdrain drain 0 1.97k

* unit current into the drain
idrive 0 drain dc 0 ac 1

.control
op
ac lin 2001 1.5e9 3.5e9
let zdrain = mag(v(drain))
let zout = mag(v(out))
meas ac peak_hz max_at zdrain
meas ac zdrain_244 find zdrain at=2.44e9
meas ac zout_244 find zout at=2.44e9
let peak_ghz = peak_hz/1e9
print peak_ghz
.endc
.end
