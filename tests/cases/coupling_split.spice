* MIMs on lg that reach two nets
.subckt lna_core lg deg drain en vdd vss
X1 xstage_gate lg sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X2 lg other sky130_fd_pr__cap_mim_m3_1 l=30 w=30
.ends lna_core
