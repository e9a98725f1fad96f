* LNA half stage
.subckt lna_half lg deg drain vbias vcas vss

* input device
* 64 fingers of 3 um at M1's density, so the shared bias sets 2.8 mA
xm1 mid gate deg vss sky130_fd_pr__nfet_01v8 l=0.15 w=192 nf=64 ad=27.84 as=28.71 pd=210.56 ps=217.14 sa=0.008 sb=0.008 sd=0.33 $ two thirds of lialna's M1

* cascode
xm2 drain vcas mid vss sky130_fd_pr__nfet_01v8 l=0.15 w=192 nf=64 ad=27.84 as=28.71 pd=210.56 ps=217.14 sa=0.059 sb=0.059 sd=0.33 $ fingers as M1

* input coupling
xcdc1 gate lg sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF unit
xcdc2 gate lg sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF unit
xcdc3 gate lg sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF unit
xcdc4 gate lg sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF unit

* gate bias feed
xrfeed vbias gate vss sky130_fd_pr__res_high_po w=1.41 l=64 $ 15 kohm
.ends lna_half
