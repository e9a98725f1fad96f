* Resistors at three ports
* ra and rab give real correlations, rx a quadrature one through cxc, since rxb is noiseless.
.subckt port_resistors a b c
ra a 0 1k
rab a b 2k
rx x 0 1k
rxb x b 500 noisy=0
cxc x c 65f
.ends port_resistors
