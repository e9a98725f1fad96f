* LNA input stage
.subckt lna_stage lg deg drain vbias vcas vss

* Diffusion lengths
* The extraction writes no sa, sb or sd, so the schematic carries them for the configuration that
* simulates it. The kit model averages 1/(sa + L/2) + 1/(sb + L/2) over a device's fingers as if
* they stood in one row at a pitch of sd + L. M1 and M2 interleave in four rows of 24 fingers each,
* so each value is the one sa = sb that gives the drawn average over that device's own fingers,
* with sd at the drawn island of 0.33 um (printed by layout/diffusion.py).

* input device
* 96 x 3 um at L 0.15 um was sized at 17.4 uA/um (5.0 mA), and its Cgg of about 350 fF builds most of
* the input capacitance. The bias gives it 4.2 mA at tt.
xm1 mid gate deg vss sky130_fd_pr__nfet_01v8 l=0.15 w=288 nf=96 ad=41.76 as=42.63 pd=315.84 ps=322.42 sa=0.008 sb=0.008 sd=0.33 $ Cgg near 350 fF, fT 26 GHz

* cascode
* same fingers as the input device, so that both share one drain diffusion in layout
xm2 drain vcas mid vss sky130_fd_pr__nfet_01v8 l=0.15 w=288 nf=96 ad=41.76 as=42.63 pd=315.84 ps=322.42 sa=0.059 sb=0.059 sd=0.33 $ fingers as M1

* input coupling
* Five 1.8 pF units give 9.1 pF, about 7 ohm in series with the match at 2.44 GHz. The top plate
* faces the gate, so that the bottom plates' 90 fF to their grounded tap shield sits on lg, where
* Lg tunes it out.
xcdc1 gate lg sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF unit
xcdc2 gate lg sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF unit
xcdc3 gate lg sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF unit
xcdc4 gate lg sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF unit
xcdc5 gate lg sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF unit

* gate-source padding
* 18 fF trims the match once the Cdc bottom plates load lg. It is a twentieth of the input
* capacitance, so its MIM corners barely detune the match.
xcex gate deg sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 18 fF trim

* gate bias feed
* 15 kohm costs about 0.08 dB of noise figure and charges Cdc with a time constant near 0.15 us
xrfeed vbias gate vss sky130_fd_pr__res_high_po w=1.41 l=64 $ 15 kohm

* bias bypass
* three 1.8 pF units on each line, about 12 ohm at 2.44 GHz against the bias output impedance
xcbias1 vbias vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF unit
xcbias2 vbias vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF unit
xcbias3 vbias vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF unit
xccas1 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF unit
xccas2 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF unit
xccas3 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF unit
.ends lna_stage
