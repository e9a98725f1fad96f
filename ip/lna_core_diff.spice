* Differential LNA core
.include lna_half.spice
.include lna_bias.spice
.include lna_core_diff_wires.spice

.subckt lna_core_diff lg_p lg_n deg_p deg_n drain_p drain_n feed en vdd vss cm
xhalf_p lg_p gate_p deg_p mid_p drain_p vbias vcas vss lna_half
xhalf_n lg_n gate_n deg_n mid_n drain_n vbias vcas vss lna_half
xbias vbias vcas en vdd vss lna_bias

* grounded gates between the halves
* Each row holds a segment of each half, and one poly gate tied to vss parts deg_p from deg_n
* where they meet, so that every finger keeps the long diffusion of a whole row. The rows alternate
* p|n and n|p, so both halves share one centroid (layout/diff_plan.py).
xiso deg_p vss deg_n vss sky130_fd_pr__nfet_01v8 l=0.15 w=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 sa=13.071 sb=13.071 sd=0.33 $ one grounded gate in each of the four rows

* wire loads until the core is drawn
xwires lg_p lg_n gate_p gate_n deg_p deg_n mid_p mid_n drain_p drain_n vbias vcas vdd vss cm lna_core_diff_wires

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

* tank feed, 80 ohm at tt in eight strings of two Rbias units
* Both tanks and their coils hang from feed, where the halves' signal currents cancel, so only
* the common mode sees this resistance. It damps the loop that the chip's ground wire closes
* through the outputs and the inputs, which with vss_cm and vss on one 1 nH wire oscillated near
* 1.4 GHz. An ideal 50 ohm left mu at 0.98 at ff_cold, where the units also fall by a sixth.
xrfeed1a vdd feed_1 vss sky130_fd_pr__res_high_po w=5.73 l=4 $ the Rbias unit, 0.58 mA a string at tt
xrfeed1b feed_1 feed vss sky130_fd_pr__res_high_po w=5.73 l=4 $ unit
xrfeed2a vdd feed_2 vss sky130_fd_pr__res_high_po w=5.73 l=4 $ unit
xrfeed2b feed_2 feed vss sky130_fd_pr__res_high_po w=5.73 l=4 $ unit
xrfeed3a vdd feed_3 vss sky130_fd_pr__res_high_po w=5.73 l=4 $ unit
xrfeed3b feed_3 feed vss sky130_fd_pr__res_high_po w=5.73 l=4 $ unit
xrfeed4a vdd feed_4 vss sky130_fd_pr__res_high_po w=5.73 l=4 $ unit
xrfeed4b feed_4 feed vss sky130_fd_pr__res_high_po w=5.73 l=4 $ unit
xrfeed5a vdd feed_5 vss sky130_fd_pr__res_high_po w=5.73 l=4 $ unit
xrfeed5b feed_5 feed vss sky130_fd_pr__res_high_po w=5.73 l=4 $ unit
xrfeed6a vdd feed_6 vss sky130_fd_pr__res_high_po w=5.73 l=4 $ unit
xrfeed6b feed_6 feed vss sky130_fd_pr__res_high_po w=5.73 l=4 $ unit
xrfeed7a vdd feed_7 vss sky130_fd_pr__res_high_po w=5.73 l=4 $ unit
xrfeed7b feed_7 feed vss sky130_fd_pr__res_high_po w=5.73 l=4 $ unit
xrfeed8a vdd feed_8 vss sky130_fd_pr__res_high_po w=5.73 l=4 $ unit
xrfeed8b feed_8 feed vss sky130_fd_pr__res_high_po w=5.73 l=4 $ unit
.ends lna_core_diff
