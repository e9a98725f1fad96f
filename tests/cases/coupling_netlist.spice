* coupling capacitor and feed resistor lines in an extracted core
.subckt lna_core lg deg drain en vdd vss
X1 xstage_gate lg sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X2 lg xstage_gate sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X3 vbias vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X4 xstage_mid xstage_gate deg vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
X5 vbias xstage_gate vss sky130_fd_pr__res_high_po_1p41 l=64
X6 vbias vdd vss sky130_fd_pr__res_high_po_5p73 l=4
Cw1 lg xstage_gate 4.05e-13
Cw2 lg vss 2e-14
.ends lna_core
