lialna_diff in a package, common-mode step on both inputs
.include ../../ip/lialna_diff.spice
.include ../common/port.spice
.include ../common/mixer_load.spice
.include ../common/bondwire.spice

* pivot harder than ngspice's default
* At the default pivrel of 1e-3 the wires' 1 uohm floor cost precision, and two equal copies of
* the macro differed by 0.005 dB with no ground return inductance. KLU kept them equal, but its
* operating point failed at ff_cold and fell back to a transient one.
.options pivrel=0.1

* wire inductance and the vss_cm tie, set by a row's at, as in the package bench
.param lsupply=1n lvss=0.25n lcm=0.25n tied=0

* input bondwires, one 20% long, as in the package bench
.param lbond_p=1n lbond_n=1.2n

* low-loss wires, 0.15 ohm a nH
* ind_q10's loss, fixed at 2.44 GHz, would damp the ringing that this bench looks for.
.param low_loss=0.15e9

* input bondwire of Q 10 and pad
* This is the integrator's pad as the pin table requires it. Of its 200 fF, 150 fF return to the
* shield on vss_cm and 50 fF, the ESD device, to vss.
.subckt input_pad board pad vss vss_cm l=1n
xbond board pad ind_q10 l={l}
cshield pad vss_cm 150f
cesd pad vss 50f
.ends input_pad

* supply, enable and LO levels, LO on the chip's ground
vsupply vdd_board 0 {vdd}
venable en_drive 0 {vdd}
renable en_drive en 1k
vlo_on lo_on chip {vdd}
vlo_off lo_off chip 0

* 10 mV step on both ports at 2 ns, 20 ps edges
vsrc_p src_p 0 dc 0 pulse(0 10m 2n 20p 20p 1 2)
vsrc_n src_n 0 dc 0 pulse(0 10m 2n 20p 20p 1 2)
xport_p src_p p_in port
xport_n src_n n_in port

* macro with its pads and bondwires, a mixer on each output
xpad_p p_in pad_p chip common input_pad l={lbond_p}
xpad_n n_in pad_n chip common input_pad l={lbond_n}
xdut pad_p pad_n mix_p mix_n en vdd chip common lialna_diff
xsupply vdd_board vdd bondwire l={lsupply} r={low_loss*lsupply}
xground chip 0 bondwire l={lvss} r={low_loss*lvss}
xmixer_p mix_p lo_on lo_off chip mixer_load
xmixer_n mix_n lo_on lo_off chip mixer_load

* vss_cm on its own wire, or tied to vss
* A tied pin's wire is opened by 1 Gohm in series, and the pin joins vss through 1 uohm, the
* bondwires' floor.
xground_cm common 0 bondwire l={lcm} r={tied ? 1e9 : low_loss*lcm}
rtie common chip {tied ? 1e-6 : 1e9}

.control
set wr_vecnames
set wr_singlescale

* keep the default trapezoidal integration, because gear damps the ringing
tran 2p 45n 0 5p
wrdata step.txt v(src_p) v(src_n) v(mix_p) v(mix_n) v(chip) i(vsupply)
.endc
.end
