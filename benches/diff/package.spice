lialna_diff in a package, with a bondwire on each supply and ground pin
.include ../../ip/lialna_diff.spice
.include ../common/port.spice
.include ../common/mixer_load.spice
.include ../common/bondwire.spice

* pivot harder than ngspice's default
* At the default pivrel of 1e-3 the wires' 1 uohm floor cost precision, and two equal copies of
* the macro differed by 0.005 dB with no ground return inductance. KLU kept them equal, but its
* operating point failed at ff_cold and fell back to a transient one.
.options pivrel=0.1

* wire inductance and the vss_cm tie, set by a row's at
* lvss is the chip's whole vss return as one wire. With tied at 1, vss_cm is joined to vss on the
* die and both return through that wire, so vss_cm's own wire is left open.
.param lsupply=1n lvss=0.25n lcm=0.25n tied=0

* input bondwires, one 20% long
* In a symmetric netlist the common mode never reaches the difference, so the gain change with
* the ground return would read 0 dB at any inductance.
.param lbond_p=1n lbond_n=1.2n

* wire loss, ohm a henry
* The S-parameter copy takes 0.15 ohm a nH, a 25 um gold wire near 1 GHz. ind_q10's loss is
* fixed at 2.44 GHz and would damp the supply resonance near 1 GHz that this bench looks for, so
* only the gain copies take it.
.param low_loss=0.15e9 q10_loss={2*3.14159265*2.44e9/10}

* input bondwire of Q 10 and pad
* This is the integrator's pad as the pin table requires it. Of its 200 fF, 150 fF return to the
* shield on vss_cm and 50 fF, the ESD device, to vss.
.subckt input_pad board pad vss vss_cm l=1n
xbond board pad ind_q10 l={l}
cshield pad vss_cm 150f
cesd pad vss 50f
.ends input_pad

* macro on the chip's ground, each pin bonded to the board
.subckt packaged board_p board_n out_p out_n en vdd_board chip loss=0.15e9 wire_vss=0.25n wire_cm=0.25n
xpad_p board_p pad_p chip common input_pad l={lbond_p}
xpad_n board_n pad_n chip common input_pad l={lbond_n}
xdut pad_p pad_n out_p out_n en vdd chip common lialna_diff
xsupply vdd_board vdd bondwire l={lsupply} r={loss*lsupply}
xground chip 0 bondwire l={wire_vss} r={loss*wire_vss}

* vss_cm on its own wire, or tied to vss
* A tied pin's wire is opened by 1 Gohm in series, and the pin joins vss through 1 uohm, the
* bondwires' floor.
xground_cm common 0 bondwire l={wire_cm} r={tied ? 1e9 : loss*wire_cm}
rtie common chip {tied ? 1e-6 : 1e9}
.ends packaged

* S-parameter copy: input ports on the board's ground, output ports on the chip's
vsupply vdd_s 0 {vdd}
venable en_drive 0 {vdd}
renable en_drive en_s 1k
vsrc_p_in src_p_in 0 dc 0 ac 1
vsrc_n_in src_n_in 0 dc 0 ac 0
vsrc_p_out src_p_out chip_s dc 0 ac 0
vsrc_n_out src_n_out chip_s dc 0 ac 0
xport_p_in src_p_in p_in port
xport_n_in src_n_in n_in port
xport_p_out src_p_out p_out port
xport_n_out src_n_out n_out port
xsparam p_in n_in p_out n_out en_s vdd_s chip_s packaged loss={low_loss} wire_vss={lvss} wire_cm={lcm}

* gain copies, the second with no ground return inductance and the same supply wire
* Ports are on the board's ground, mixer loads and LO drive on the chip's.
vsupply_gain vdd_gain 0 {vdd}
renable_gain en_drive en_gain 1k
vsrc_p_gain src_p_gain 0 dc 0 ac 1
vsrc_n_gain src_n_gain 0 dc 0 ac 1 180
xport_p_gain src_p_gain p_gain port
xport_n_gain src_n_gain n_gain port
xgain p_gain n_gain mix_p_gain mix_n_gain en_gain vdd_gain chip_gain packaged loss={q10_loss} wire_vss={lvss} wire_cm={lcm}
xmixer_p_gain mix_p_gain lo_on_gain lo_off_gain chip_gain mixer_load
xmixer_n_gain mix_n_gain lo_on_gain lo_off_gain chip_gain mixer_load
vlo_on_gain lo_on_gain chip_gain {vdd}
vlo_off_gain lo_off_gain chip_gain 0

vsupply_ref vdd_ref 0 {vdd}
renable_ref en_drive en_ref 1k
vsrc_p_ref src_p_ref 0 dc 0 ac 1
vsrc_n_ref src_n_ref 0 dc 0 ac 1 180
xport_p_ref src_p_ref p_ref port
xport_n_ref src_n_ref n_ref port
xref p_ref n_ref mix_p_ref mix_n_ref en_ref vdd_ref chip_ref packaged loss={q10_loss} wire_vss=0 wire_cm=0
xmixer_p_ref mix_p_ref lo_on_ref lo_off_ref chip_ref mixer_load
xmixer_n_ref mix_n_ref lo_on_ref lo_off_ref chip_ref mixer_load
vlo_on_ref lo_on_ref chip_ref {vdd}
vlo_off_ref lo_off_ref chip_ref 0

.control
set wr_vecnames
set wr_singlescale
op
wrdata op.txt i(vsupply) i(vsupply_gain) i(vsupply_ref)

* band: gain of both copies
ac lin 17 2.40e9 2.48e9
wrdata gain.txt v(src_p_gain) v(src_n_gain) v(mix_p_gain) v(mix_n_gain) v(src_p_ref) v(src_n_ref) v(mix_p_ref) v(mix_n_ref)

* drive each port in turn, over the band and wide
* 200 points a decade resolve a supply resonance of Q near 50.
wrdata band_p_in.txt v(src_p_in) v(src_n_in) v(src_p_out) v(src_n_out) v(p_in) v(n_in) v(p_out) v(n_out) v(chip_s)
ac dec 200 0.1e9 10e9
wrdata wide_p_in.txt v(src_p_in) v(src_n_in) v(src_p_out) v(src_n_out) v(p_in) v(n_in) v(p_out) v(n_out) v(chip_s)

alter @vsrc_p_in[acmag] = 0
alter @vsrc_n_in[acmag] = 1
ac lin 17 2.40e9 2.48e9
wrdata band_n_in.txt v(src_p_in) v(src_n_in) v(src_p_out) v(src_n_out) v(p_in) v(n_in) v(p_out) v(n_out) v(chip_s)
ac dec 200 0.1e9 10e9
wrdata wide_n_in.txt v(src_p_in) v(src_n_in) v(src_p_out) v(src_n_out) v(p_in) v(n_in) v(p_out) v(n_out) v(chip_s)

alter @vsrc_n_in[acmag] = 0
alter @vsrc_p_out[acmag] = 1
ac lin 17 2.40e9 2.48e9
wrdata band_p_out.txt v(src_p_in) v(src_n_in) v(src_p_out) v(src_n_out) v(p_in) v(n_in) v(p_out) v(n_out) v(chip_s)
ac dec 200 0.1e9 10e9
wrdata wide_p_out.txt v(src_p_in) v(src_n_in) v(src_p_out) v(src_n_out) v(p_in) v(n_in) v(p_out) v(n_out) v(chip_s)

alter @vsrc_p_out[acmag] = 0
alter @vsrc_n_out[acmag] = 1
ac lin 17 2.40e9 2.48e9
wrdata band_n_out.txt v(src_p_in) v(src_n_in) v(src_p_out) v(src_n_out) v(p_in) v(n_in) v(p_out) v(n_out) v(chip_s)
ac dec 200 0.1e9 10e9
wrdata wide_n_out.txt v(src_p_in) v(src_n_in) v(src_p_out) v(src_n_out) v(p_in) v(n_in) v(p_out) v(n_out) v(chip_s)
.endc
.end
