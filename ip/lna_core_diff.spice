* Differential LNA core
.include lna_half.spice
.include lna_bias.spice
.include lna_core_diff_wires.spice

.subckt lna_core_diff lg_p lg_n deg_p deg_n drain_p drain_n en vdd vss
xhalf_p lg_p gate_p deg_p mid_p drain_p vbias vcas vss lna_half
xhalf_n lg_n gate_n deg_n mid_n drain_n vbias vcas vss lna_half
xbias vbias vcas en vdd vss lna_bias

* grounded gates between the halves
* Each row holds a segment of each half, and one poly gate tied to vss parts deg_p from deg_n
* where they meet, so that every finger keeps the long diffusion of a whole row. The rows alternate
* p|n and n|p, so both halves share one centroid (layout/diff_plan.py).
xiso deg_p vss deg_n vss sky130_fd_pr__nfet_01v8 l=0.15 w=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 sa=13.071 sb=13.071 sd=0.33 $ one grounded gate in each of the four rows

* wire loads until the core is drawn
xwires lg_p lg_n gate_p gate_n deg_p deg_n mid_p mid_n drain_p drain_n vbias vcas vdd vss lna_core_diff_wires

* bias bypass
* The halves' signal currents on vbias and vcas cancel on the shared lines, so the bypass serves
* the common mode and the bias noise alone and sits once at the bias, on the axis of symmetry.
xcbias1 vbias vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF unit
xcbias2 vbias vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF unit
xcbias3 vbias vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF unit
xccas1 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF unit
xccas2 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF unit
xccas3 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF unit

* supply bypass, as in lna_core
xbypass vdd vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, RF return of the tanks' supply
xdamp1 damp vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF unit
xdamp2 damp vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF unit
xdamp3 damp vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF unit
xdamp4 damp vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF unit
xdamp5 damp vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF unit
xdamp6 damp vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF unit
xdamp7 damp vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF unit
xrdamp1 vdd damp vss sky130_fd_pr__res_high_po w=5.73 l=0.6 $ 107 ohm unit, fourteen give 7.6 ohm
xrdamp2 vdd damp vss sky130_fd_pr__res_high_po w=5.73 l=0.6 $ 107 ohm unit, fourteen give 7.6 ohm
xrdamp3 vdd damp vss sky130_fd_pr__res_high_po w=5.73 l=0.6 $ 107 ohm unit, fourteen give 7.6 ohm
xrdamp4 vdd damp vss sky130_fd_pr__res_high_po w=5.73 l=0.6 $ 107 ohm unit, fourteen give 7.6 ohm
xrdamp5 vdd damp vss sky130_fd_pr__res_high_po w=5.73 l=0.6 $ 107 ohm unit, fourteen give 7.6 ohm
xrdamp6 vdd damp vss sky130_fd_pr__res_high_po w=5.73 l=0.6 $ 107 ohm unit, fourteen give 7.6 ohm
xrdamp7 vdd damp vss sky130_fd_pr__res_high_po w=5.73 l=0.6 $ 107 ohm unit, fourteen give 7.6 ohm
xrdamp8 vdd damp vss sky130_fd_pr__res_high_po w=5.73 l=0.6 $ 107 ohm unit, fourteen give 7.6 ohm
xrdamp9 vdd damp vss sky130_fd_pr__res_high_po w=5.73 l=0.6 $ 107 ohm unit, fourteen give 7.6 ohm
xrdamp10 vdd damp vss sky130_fd_pr__res_high_po w=5.73 l=0.6 $ 107 ohm unit, fourteen give 7.6 ohm
xrdamp11 vdd damp vss sky130_fd_pr__res_high_po w=5.73 l=0.6 $ 107 ohm unit, fourteen give 7.6 ohm
xrdamp12 vdd damp vss sky130_fd_pr__res_high_po w=5.73 l=0.6 $ 107 ohm unit, fourteen give 7.6 ohm
xrdamp13 vdd damp vss sky130_fd_pr__res_high_po w=5.73 l=0.6 $ 107 ohm unit, fourteen give 7.6 ohm
xrdamp14 vdd damp vss sky130_fd_pr__res_high_po w=5.73 l=0.6 $ 107 ohm unit, fourteen give 7.6 ohm
.ends lna_core_diff
