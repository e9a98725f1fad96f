* LNA half stage
.subckt lna_half lg gate deg mid drain vbias vcas vss

* Diffusion lengths
* Both halves share four finger rows, a segment of each half a row, with a poly gate tied to vss
* where the segments meet (xiso in lna_core_diff). Each sa = sb is the model-equivalent value for
* the device's 56 fingers at sd 0.33 um, printed by layout/diff_plan.py from the planned rows.

* input device
* 56 fingers of 3 um at L 0.15 um, seven periods of the stage's pattern in each of four rows. The
* shared bias gives it 2.33 mA at tt, a little under M1's density in lialna, and the pair stays
* under 11 mW. Its Cgg of about 200 fF needs Lg of 11.1 nH.
xm1 mid gate deg vss sky130_fd_pr__nfet_01v8 l=0.15 w=168 nf=56 ad=24.36 as=25.23 pd=184.24 ps=190.82 sa=0.228 sb=0.228 sd=0.33 $ 2.33 mA at tt, pair power 10.5 mW

* cascode
xm2 drain vcas mid vss sky130_fd_pr__nfet_01v8 l=0.15 w=168 nf=56 ad=24.36 as=25.23 pd=184.24 ps=190.82 sa=0.508 sb=0.508 sd=0.33 $ fingers as M1, sharing its drain islands

* input coupling
* Four 1.8 pF units give 7.2 pF, 9 ohm in series with the match. Three units raised Lg by 0.5 nH,
* and five added a bottom plate on lg for no gain in noise figure. The units are the upper MIM,
* whose met4 bottom plate over the shield on cm loads lg with about 16 fF, where a met3 plate
* over the same li1 sheet would carry 25 fF and detune the match.
xcdc1 gate lg sky130_fd_pr__cap_mim_m3_2 w=30 l=30 $ 1.8 pF unit, bottom plate on lg
xcdc2 gate lg sky130_fd_pr__cap_mim_m3_2 w=30 l=30 $ 1.8 pF unit
xcdc3 gate lg sky130_fd_pr__cap_mim_m3_2 w=30 l=30 $ 1.8 pF unit
xcdc4 gate lg sky130_fd_pr__cap_mim_m3_2 w=30 l=30 $ 1.8 pF unit

* gate bias feed
* The half has no Cex. Every 18 fF from gate to source cost 0.3 dB of gain, and the smaller Lg
* that it allowed saved no noise figure.
xrfeed vbias gate vss sky130_fd_pr__res_high_po w=1.41 l=128 $ 30 kohm, 0.06 dB less NF than 15 kohm, 0.2 us with Cdc
.ends lna_half
