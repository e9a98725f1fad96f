* Differential LNA core
.include lna_half.spice
.include lna_bias.spice
.include lna_core_diff_wires.spice

.subckt lna_core_diff lg_p lg_n deg_p deg_n drain_p drain_n en vdd vss cm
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
* The halves' signal currents cancel on vbias and vcas, so the bypass serves the common mode and
* the bias noise alone and sits once at the bias. It returns to vdd, where the tanks hang, and
* not to vss. On vss, the chip's ground wire coupled into the cascode gates and the common mode
* turned negative-resistance in a package.
xcbias1 vbias vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF unit
xcbias2 vbias vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF unit
xcbias3 vbias vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF unit
xccas1 vcas vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF unit
xccas2 vcas vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF unit
xccas3 vcas vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF unit

* supply bypass, eight 5 pF units behind 15 ohm, to the common node
* The tanks' signal currents cancel at vdd, so no undamped unit is needed at 2.44 GHz, and the
* whole bypass sits behind the damping resistors. It returns to cm, the sources' own node, so that
* the common mode's supply current closes on the die and leaves the vss wire quiet.
xdamp1 damp cm sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF unit, eight give 40 pF
xdamp2 damp cm sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF unit
xdamp3 damp cm sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF unit
xdamp4 damp cm sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF unit
xdamp5 damp cm sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF unit
xdamp6 damp cm sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF unit
xdamp7 damp cm sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF unit
xdamp8 damp cm sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF unit
xrdamp1 vdd damp vss sky130_fd_pr__res_high_po w=5.73 l=0.6 $ 107 ohm unit, seven give 15 ohm
xrdamp2 vdd damp vss sky130_fd_pr__res_high_po w=5.73 l=0.6 $ 107 ohm unit
xrdamp3 vdd damp vss sky130_fd_pr__res_high_po w=5.73 l=0.6 $ 107 ohm unit
xrdamp4 vdd damp vss sky130_fd_pr__res_high_po w=5.73 l=0.6 $ 107 ohm unit
xrdamp5 vdd damp vss sky130_fd_pr__res_high_po w=5.73 l=0.6 $ 107 ohm unit
xrdamp6 vdd damp vss sky130_fd_pr__res_high_po w=5.73 l=0.6 $ 107 ohm unit
xrdamp7 vdd damp vss sky130_fd_pr__res_high_po w=5.73 l=0.6 $ 107 ohm unit
.ends lna_core_diff
