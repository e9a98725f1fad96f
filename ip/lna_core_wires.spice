* Core wire loads, estimated
.subckt lna_core_wires lg deg drain vdd vss

* estimates for the undrawn core, dropped once it is extracted
cwire_lg lg vss 30f
cwire_deg deg vss 40f
cwire_drain drain vss 40f
cwire_supply vdd vss 100f
.ends lna_core_wires
