* LNA output tank
.subckt lna_tank drain out vdd vss

* load shunt, three resistor units in parallel (100 ohm)
* Rload carries most of the drain conductance, which makes the gain follow Rload/Rbias.
xrload1 drain vdd vss sky130_fd_pr__res_high_po w=5.73 l=4 $ 300 ohm, the Rbias unit
xrload2 drain vdd vss sky130_fd_pr__res_high_po w=5.73 l=4 $ 300 ohm, the Rbias unit
xrload3 drain vdd vss sky130_fd_pr__res_high_po w=5.73 l=4 $ 300 ohm, the Rbias unit

* tank capacitor, 0.58 pF for a 2.44 GHz peak with the 4 nH Lout
* The value counts the extracted core's 232 fF on drain (cascode and wiring) and about 50 fF that
* the drawn tank adds there, half of it Magic's met4 over Ctank's plate. Trim it when those change.
xctank drain vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ 0.58 pF

* coupling capacitor, 0.80 pF
* Keep it small, because it scales down the mixer's corner-dependent conductance at the drain.
* The bottom plate (c1) sits on the drain, where its substrate capacitance is tuned out.
xcout out drain sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85 $ 0.80 pF
.ends lna_tank
