* Core wire loads, estimated
.subckt lna_core_wires lg deg drain vdd vss

* estimates for the undrawn core, dropped once it is extracted
* lg carries the five Cdc bottom plates (16 fF each in metal3 over substrate), the gate strap
* over the finger array and the lead to the coil.
cwire_lg lg vss 130f
cwire_deg deg vss 40f
cwire_drain drain vss 40f
cwire_supply vdd vss 100f
.ends lna_core_wires
