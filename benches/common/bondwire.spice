* Bondwire with its own series loss
.subckt bondwire board chip l=1n r=0.15

* A floor of 1 uohm keeps a lossless wire off ngspice's 1 pohm substitute for a zero resistor,
* which solves with errors near 5e-4.
lwire board mid {l}
rwire mid chip {max(r, 1e-6)}
.ends bondwire

* Two bondwires side by side on one pin's net, with their mutual coupling
.subckt bondwire_pair board chip l=1n r=0.15 k=0.5
lwire_a board mid_a {l}
rwire_a mid_a chip {max(r, 1e-6)}
lwire_b board mid_b {l}
rwire_b mid_b chip {max(r, 1e-6)}
kwires lwire_a lwire_b {k}
.ends bondwire_pair
