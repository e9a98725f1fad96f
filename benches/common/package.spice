* Package: bondwire and pad
.subckt package board pad vss

* bondwire 1.0 nH, Q of 10
xbond board pad ind_q10 l=1.0n

* pad capacitance, a bench fixture
cpad pad vss 200f
.ends package
