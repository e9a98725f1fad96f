* lialna differential top level
.include ind_q10.spice
.include lna_core_diff.spice
.include lna_tank.spice

.subckt lialna_diff rf_in_p rf_in_n rf_out_p rf_out_n en vdd vss vss_cm

* input coils
xlg_p rf_in_p lg_p ind_q10 l=11.1n $ resonates a half's input capacitance with the bondwire, 1.6 times lialna's Lg
xlg_n rf_in_n lg_n ind_q10 l=11.1n $ as xlg_p

* degeneration, joined at the common node
* The common node is a virtual ground for the differential signal. It returns through ground
* pins of its own, because the common mode sees Ldeg plus twice their wire.
xldeg_p deg_p vss_cm ind_q10 l=0.56n $ gm*Ldeg/Ctot near 50 ohm a half, 1.1 dB more S11 margin than 0.5 nH for 0.2 dB of gain
xldeg_n deg_n vss_cm ind_q10 l=0.56n $ as xldeg_p

* tank coils, fed from the core's common-mode feed resistor
xlout_p feed drain_p ind_q10 l=4.8n $ peaks the gain at 2.44 GHz with Ctank and a 56-finger drain
xlout_n feed drain_n ind_q10 l=4.8n $ as xlout_p

xcore lg_p lg_n deg_p deg_n drain_p drain_n feed en vdd vss vss_cm lna_core_diff
xtank_p drain_p rf_out_p feed vss lna_tank
xtank_n drain_n rf_out_n feed vss lna_tank
.ends lialna_diff
