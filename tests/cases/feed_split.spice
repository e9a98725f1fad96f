* resistors on the gate that reach two nets
.subckt lna_core lg deg drain en vdd vss
X1 xstage_gate lg sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X2 vbias xstage_gate vss sky130_fd_pr__res_high_po_1p41 l=64
X3 xstage_gate vcas vss sky130_fd_pr__res_high_po_1p41 l=64
.ends lna_core
