* Mixer load
.subckt mixer_load in lo_on lo_off vss

* switch pair, the receiver mixer's 10 um switches in 2 fingers
xon in gate_on if_on vss sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xoff in gate_off if_off vss sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* LO drive resistance
ron lo_on gate_on 50
roff lo_off gate_off 50

* IF capacitors, 12.1 um square for 0.3 pF
xcif_on if_on vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xcif_off if_off vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

* IF resistors, 20 kohm on the narrow 0.69 um poly
* They also hold in at 0 V DC through the on switch.
xrif_on if_on vss vss sky130_fd_pr__res_high_po w=0.69 l=41.3
xrif_off if_off vss vss sky130_fd_pr__res_high_po w=0.69 l=41.3
.ends mixer_load
