model losses alone, at 125 C
* With gm at 0 the model is a passive network of its coils, capacitors, tank and mixer load, so
* the noise at rf_out must be 4kT Re(Z).
.temp 125
.model lialna_va lialna
nmodel 0 out 0 0 lialna_va gm=0 cgd=50f gds=0 g_cascode=0 r_load=100 r_mixer=625 c_mixer=0.3p
iprobe 0 out dc 0 ac 1

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
ac lin 3 2.40g 2.48g
wrdata thermal_ac.txt v(out)
noise v(out) iprobe lin 3 2.40g 2.48g 1
setplot noise1
wrdata thermal_noise.txt all
.endc
.end
