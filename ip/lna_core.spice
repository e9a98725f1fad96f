* LNA core
.include lna_stage.spice
.include lna_bias.spice

.subckt lna_core lg deg drain en vdd vss
xstage lg deg drain vbias vcas vss lna_stage
xbias vbias vcas en vdd vss lna_bias

* supply bypass, 20 pF in four 50 x 50 um MIMs, keeps the bias off the tank's supply ripple
xbypass1 vdd vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF unit
xbypass2 vdd vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF unit
xbypass3 vdd vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF unit
xbypass4 vdd vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF unit
.ends lna_core
