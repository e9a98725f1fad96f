* LNA constant-gm bias
.subckt lna_bias vbias vcas en vdd vss

* PMOS mirror
xpref vbias pgate vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=320 nf=32 ad=46.4 as=49.3 pd=329.3 ps=349.9 $ long L for matching, vbias leaves it 0.7 V or more at 1.62 V
xpk pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=320 nf=32 ad=46.4 as=49.3 pd=329.3 ps=349.9 $ long L, branch drains differ by 0.5 V
xpcas vcas pgate vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=320 nf=32 ad=46.4 as=49.3 pd=329.3 ps=349.9 $ wide, saturated with 0.25 V across it at ss_hot

* Reference side, two M1 fingers under an M2 finger pair
* The replica is cascoded like M1, so its drain follows M1's drain at every supply. M1's drain
* cannot sit at vbias, since vbias plus the cascode's VGS exceeds 1.62 V at ss.
xcref vbias vcas ref_drain vss sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ M2 fingers at M2's density
xnref ref_drain vbias vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ M1 fingers, 1/48 of M1

* K side, eight fingers over Rbias
xck pgate vcas k_drain vss sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ same as xcref so the pair drains match
xnk k_drain vbias k_source vss sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9 $ K of 4

* Rbias, 2 + (1 || (1 + 1 || 1)) units, 778 ohm at tt, sets 5.0 mA in M1
xrb1 k_source rbias_1 vss sky130_fd_pr__res_high_po w=5.73 l=4 $ unit shared with Rload
xrb2 rbias_1 rbias_2 vss sky130_fd_pr__res_high_po w=5.73 l=4 $ unit
xrb3 rbias_2 vss vss sky130_fd_pr__res_high_po w=5.73 l=4 $ unit
xrb4 rbias_2 rbias_3 vss sky130_fd_pr__res_high_po w=5.73 l=4 $ unit
xrb5 rbias_3 vss vss sky130_fd_pr__res_high_po w=5.73 l=4 $ unit
xrb6 rbias_3 vss vss sky130_fd_pr__res_high_po w=5.73 l=4 $ unit

* Cascode bias
* M1's drain is set to I times Rlevel (about 0.4 V at tt). Because I times Rbias follows the overdrive
* of a constant-gm device, this level tracks M1's saturation voltage over the corners.
xncas vcas vcas cas_source vss sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ M2 fingers at M2's density
xrl1 cas_source level_1 vss sky130_fd_pr__res_high_po w=5.73 l=4 $ Rlevel, 14 units
xrl2 level_1 level_2 vss sky130_fd_pr__res_high_po w=5.73 l=4 $ unit
xrl3 level_2 level_3 vss sky130_fd_pr__res_high_po w=5.73 l=4 $ unit
xrl4 level_3 level_4 vss sky130_fd_pr__res_high_po w=5.73 l=4 $ unit
xrl5 level_4 level_5 vss sky130_fd_pr__res_high_po w=5.73 l=4 $ unit
xrl6 level_5 level_6 vss sky130_fd_pr__res_high_po w=5.73 l=4 $ unit
xrl7 level_6 level_7 vss sky130_fd_pr__res_high_po w=5.73 l=4 $ unit
xrl8 level_7 level_8 vss sky130_fd_pr__res_high_po w=5.73 l=4 $ unit
xrl9 level_8 level_9 vss sky130_fd_pr__res_high_po w=5.73 l=4 $ unit
xrl10 level_9 level_10 vss sky130_fd_pr__res_high_po w=5.73 l=4 $ unit
xrl11 level_10 level_11 vss sky130_fd_pr__res_high_po w=5.73 l=4 $ unit
xrl12 level_11 level_12 vss sky130_fd_pr__res_high_po w=5.73 l=4 $ unit
xrl13 level_12 level_13 vss sky130_fd_pr__res_high_po w=5.73 l=4 $ unit
xrl14 level_13 vss vss sky130_fd_pr__res_high_po w=5.73 l=4 $ unit

* Enable
xpinv en_b en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum inverter
xninv en_b en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xpoff pgate en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lifts the mirror gates in ns
xnoffb vbias en_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ discharges the vbias bypass in ns
xnoffc vcas en_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ discharges the vcas bypass in ns

* Start-up
* The kick device pulls the mirror gates down until the sense finger, a copy of one M1 finger,
* carries more than the bleed, well into the loop's own regenerative range. A release at a lower
* current left the loop creeping for 4 us at ss_cold with the cascodes starved. Once the bias is up,
* the kick gate sits below 0.25 V and the kick device leaks under 1 pA into the loop.
xpbleed bleed en_b vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch, long L keeps its leakage out of standby
xrbleed bleed kick vss sky130_fd_pr__res_high_po w=0.35 l=40 $ 41 kohm, sets the bleed with the switch
xnsense kick vbias vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one M1 finger, 52 uA at full bias
xnclear kick en_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds kick low in standby
xnkick pgate kick vss vss sky130_fd_pr__nfet_01v8 l=1 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long L limits the kick current
.ends lna_bias
