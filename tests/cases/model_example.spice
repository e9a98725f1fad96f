lialna model at tt, gain at 2.44 GHz with and without its mixer load
* Run from the project's root after make model: ngspice -b tests/cases/model_example.spice
.include model/lialna_tt.inc

* 50 ohm source, 1 nH bondwire of Q 10 and 200 fF pad
vsrc src 0 dc 0 ac 1
rsrc src board 50
lbond board bond 1n
rbond bond pad 1.533
cpad pad 0 200f

* the model with the mixer load inside it
nlna pad rf_out 0 0 lialna_model

* a second copy with mixer=0 drives the receiver's own mixer, here 625 ohm and 0.3 pF
vsrc2 src2 0 dc 0 ac 1
rsrc2 src2 board2 50
lbond2 board2 bond2 1n
rbond2 bond2 pad2 1.533
cpad2 pad2 0 200f
nlna2 pad2 rf_out2 0 0 lialna_model mixer=0
rmixer rf_out2 0 625
cmixer rf_out2 0 0.3p

.control
pre_osdi build/model/lialna.osdi
ac lin 1 2.44g 2.44g
* gain to the mixer input over the source's available voltage, half its open-circuit voltage
let gain_db = db(v(rf_out) / 0.5)
let gain_own_mixer_db = db(v(rf_out2) / 0.5)
print gain_db gain_own_mixer_db
.endc
.end
