* lialna top level
.include ind_q10.spice
.include lna_core.spice
.include lna_tank.spice

.subckt lialna rf_in rf_out en vdd vss vss_deg

* input coil, with the bondwire resonates the input capacitance at 2.44 GHz
* 6.9 nH is tuned against the extracted core, whose Cdc bottom plates and their shield load lg.
xlg rf_in lg ind_q10 l=6.9n $ largest noise term, kept under 9 nH

* degeneration, sets the real part of the input impedance near 50 ohm
* Ldeg returns through a ground pin of its own. On the shared ground of the tank, the bypass and
* the pad, the macro turned negative-resistance in a package.
xldeg deg vss_deg ind_q10 l=0.56n $ gm*Ldeg/Ctot near 50 ohm

* tank coil, 4 nH keeps its loss a minority of the drain conductance
xlout vdd drain ind_q10 l=4n $ resonates Ctank and the drain at 2.44 GHz

xcore lg deg drain en vdd vss lna_core
xtank drain rf_out vdd vss lna_tank
.ends lialna
