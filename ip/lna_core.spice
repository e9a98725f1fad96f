* LNA core
.include lna_stage.spice
.include lna_bias.spice

.subckt lna_core lg deg drain en vdd vss
xstage lg deg drain vbias vcas vss lna_stage
xbias vbias vcas en vdd vss lna_bias

* supply bypass, one 5 pF unit straight across the supply and seven behind 7.6 ohm
* With the whole 20 pF undamped, the supply bondwire and the bypass resonated near 1 GHz and
* the macro turned negative-resistance in a package. The damped 35 pF with 7.6 ohm, near
* sqrt(L/C) for the wires, holds mu above 1 for 0.5 to 2 nH of supply wire.
xbypass vdd vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, RF return of the tank's supply at 2.44 GHz
xdamp1 damp vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF unit, seven give 35 pF, seven times the undamped unit
xdamp2 damp vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF unit
xdamp3 damp vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF unit
xdamp4 damp vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF unit
xdamp5 damp vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF unit
xdamp6 damp vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF unit
xdamp7 damp vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF unit
xrdamp1 vdd damp vss sky130_fd_pr__res_high_po w=5.73 l=0.6 $ 107 ohm at tt, fourteen in parallel give 7.6 ohm
xrdamp2 vdd damp vss sky130_fd_pr__res_high_po w=5.73 l=0.6 $ unit
xrdamp3 vdd damp vss sky130_fd_pr__res_high_po w=5.73 l=0.6 $ unit
xrdamp4 vdd damp vss sky130_fd_pr__res_high_po w=5.73 l=0.6 $ unit
xrdamp5 vdd damp vss sky130_fd_pr__res_high_po w=5.73 l=0.6 $ unit
xrdamp6 vdd damp vss sky130_fd_pr__res_high_po w=5.73 l=0.6 $ unit
xrdamp7 vdd damp vss sky130_fd_pr__res_high_po w=5.73 l=0.6 $ unit
xrdamp8 vdd damp vss sky130_fd_pr__res_high_po w=5.73 l=0.6 $ unit
xrdamp9 vdd damp vss sky130_fd_pr__res_high_po w=5.73 l=0.6 $ unit
xrdamp10 vdd damp vss sky130_fd_pr__res_high_po w=5.73 l=0.6 $ unit
xrdamp11 vdd damp vss sky130_fd_pr__res_high_po w=5.73 l=0.6 $ unit
xrdamp12 vdd damp vss sky130_fd_pr__res_high_po w=5.73 l=0.6 $ unit
xrdamp13 vdd damp vss sky130_fd_pr__res_high_po w=5.73 l=0.6 $ unit
xrdamp14 vdd damp vss sky130_fd_pr__res_high_po w=5.73 l=0.6 $ unit
.ends lna_core
