* LNA input stage
.subckt lna_stage lg deg drain vbias vcas vss

* input device
* 96 x 3 um at L 0.15 um runs 5.0 mA at 17.4 uA/um, and its Cgg of about 350 fF builds most of the input capacitance
xm1 mid gate deg vss sky130_fd_pr__nfet_01v8 l=0.15 w=288 nf=96 ad=41.76 as=42.63 pd=315.84 ps=322.42 $ Cgg near 350 fF, fT 26 GHz

* cascode
* same fingers as the input device, so that both share one drain diffusion in layout
xm2 drain vcas mid vss sky130_fd_pr__nfet_01v8 l=0.15 w=288 nf=96 ad=41.76 as=42.63 pd=315.84 ps=322.42 $ fingers as M1

* input coupling
* Five 1.8 pF units give 9.1 pF, about 7 ohm in series with the match at 2.44 GHz. The top plate
* faces the gate, so that the bottom plates' 80 fF to substrate sits on lg, which the core's wire
* loads carry.
xcdc1 gate lg sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF unit
xcdc2 gate lg sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF unit
xcdc3 gate lg sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF unit
xcdc4 gate lg sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF unit
xcdc5 gate lg sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF unit

* gate-source padding
* 18 fF trims the match with Lg at 7.5 nH once the Cdc bottom plates load lg. It is a twentieth of
* the input capacitance, so its MIM corners barely detune the match.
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
