* Bondwire with its own series loss
.subckt bondwire board chip l=1n r=0.15

* A floor of 1 uohm keeps a lossless wire off ngspice's 1 pohm substitute for a zero resistor,
* which solves with errors near 5e-4.
lwire board mid {l}
rwire mid chip {max(r, 1e-6)}
.ends bondwire
