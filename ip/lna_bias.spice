* LNA constant-gm bias
.subckt lna_bias vbias vcas en vdd vss

* Diffusion lengths
* Each sa = sb is the value for which the kit model's average of 1/(sa + L/2) + 1/(sb + L/2) over the
* device's fingers, at sd 0.33 um, equals the average over its drawn fingers, as printed by
* layout/diffusion.py from the layout script. The extraction writes none of them.

* PMOS mirror, 3:1 into the reference
xpref vbias pgate vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=720 nf=72 ad=104.4 as=107.3 pd=740.88 ps=761.46 sa=0.293 sb=0.293 sd=0.33 $ 0.54 mA at tt, leaves pgate at 0.39 V at ss_cold and 1.62 V
xpk pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=240 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54 sa=5.436 sb=5.436 sd=0.33 $ a third of xpref, interleaved with it
xpcas vcas pgate vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=120 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06 sa=12.02 sb=12.02 sd=0.33 $ a sixth of xpref, 90 uA into the vcas branch

* Reference side, twelve M1 fingers under twelve M2 fingers in six periods of M1's pattern
* The replica is cascoded like M1, so its drain follows M1's drain at every supply. M1's drain
* cannot sit at vbias, since vbias plus the cascode's VGS exceeds 1.62 V at ss.
xcref vbias vcas ref_drain vss sky130_fd_pr__nfet_01v8 l=0.15 w=36 nf=12 ad=5.22 as=6.09 pd=39.48 ps=46.06 sa=3.927 sb=3.927 sd=0.33 $ M2 fingers at M2's density
xnref ref_drain vbias vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=36 nf=12 ad=5.22 as=6.09 pd=39.48 ps=46.06 sa=3.72 sb=3.72 sd=0.33 $ M1 fingers, 1/8 of M1; its area sets the current's spread

* K side, 64 fingers over Rbias at a third of the reference current, K of 16
xck pgate vcas k_drain vss sky130_fd_pr__nfet_01v8 l=0.15 w=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 sa=9.472 sb=9.472 sd=0.33 $ M2's density, so the pair drains match
xnk k_drain vbias k_source vss sky130_fd_pr__nfet_01v8 l=0.15 w=192 nf=64 ad=27.84 as=28.71 pd=210.56 ps=217.14 sa=0.842 sb=0.842 sd=0.33 $ a sixteenth of the reference's current density
xkdummy k_source vss vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9 sa=4.206 sb=4.206 sd=0.33 $ held-off dummies at the ends of the K fingers

* Rbias, 2 + (1 || 1) units, 750 ohm at tt, sets 4.2 mA in M1
xrb1 k_source rbias_1 vss sky130_fd_pr__res_high_po w=5.73 l=4 $ unit shared with Rload
xrb2 rbias_1 rbias_2 vss sky130_fd_pr__res_high_po w=5.73 l=4 $ unit
xrb3 rbias_2 vss vss sky130_fd_pr__res_high_po w=5.73 l=4 $ unit
xrb4 rbias_2 vss vss sky130_fd_pr__res_high_po w=5.73 l=4 $ unit

* Cascode bias
* M1's drain is set to I times Rlevel (about 0.4 V at tt). Because I times Rbias follows the overdrive
* of a constant-gm device, this level tracks M1's saturation voltage over the corners.
xncas vcas vcas cas_source vss sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 sa=10.808 sb=10.808 sd=0.33 $ M2 fingers at M2's density
xcasdummy cas_source vss vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 sa=10.765 sb=10.765 sd=0.33 $ held-off dummies beside xncas
xrl1 cas_source level_1 vss sky130_fd_pr__res_high_po w=5.73 l=4 $ Rlevel, 16 units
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
xrl14 level_13 level_14 vss sky130_fd_pr__res_high_po w=5.73 l=4 $ unit
xrl15 level_14 level_15 vss sky130_fd_pr__res_high_po w=5.73 l=4 $ unit
xrl16 level_15 vss vss sky130_fd_pr__res_high_po w=5.73 l=4 $ unit

* Enable
xpinv en_b en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 sa=0.33 sb=0.33 sd=0.33 $ minimum inverter
xninv en_b en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 sa=0.33 sb=0.33 sd=0.33 $ minimum inverter
xpoff pgate en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 sa=0.33 sb=0.33 sd=0.33 $ lifts the mirror gates in ns
xnoffb vbias en_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 sa=0.33 sb=0.33 sd=0.33 $ discharges the vbias bypass in ns
xnoffc vcas en_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 sa=0.33 sb=0.33 sd=0.33 $ discharges the vcas bypass in ns

* Start-up
* The kick device pulls the mirror gates down until the sense stack, a copy of one period of M1
* and M2, carries more than the bleed. The sense is cascoded at vcas, so it cannot release the
* kick while vcas still starves the replica; an uncascoded sense finger released it early and
* left the loop creeping for 4 us at ss_cold. Once the bias is up, the kick gate sits near 0.1 V.
xpbleed bleed en_b vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 sa=0.33 sb=0.33 sd=0.33 $ switch, long L keeps its leakage out of standby
xrbleed bleed kick vss sky130_fd_pr__res_high_po w=0.35 l=40 $ 41 kohm, sets the bleed with the switch
xnsense sense_mid vbias vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 sa=10.765 sb=10.765 sd=0.33 $ two M1 fingers, twice the bleed at full bias
xcsense kick vcas sense_mid vss sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 sa=10.808 sb=10.808 sd=0.33 $ two M2 fingers, as the replica
xnclear kick en_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 sa=0.33 sb=0.33 sd=0.33 $ holds kick low in standby
xnkick pgate kick vss vss sky130_fd_pr__nfet_01v8 l=1 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 sa=0.33 sb=0.33 sd=0.33 $ long L limits the kick current
.ends lna_bias
