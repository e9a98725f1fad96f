lialna in a package, with a bondwire on each supply and ground pin
.include ../ip/lialna.spice
.include common/package.spice
.include common/port.spice
.include common/mixer_load.spice
.include common/bondwire.spice

* wire inductance, set by a row's at
* lground sets both ground wires, and lvss (pin vss) or lvss_deg (pin vss_deg) one alone.
* signoff writes an at as a .param both before and after this deck, and runs of this deck show
* that an at of lground still reaches the two defaults below.
.param lsupply=1n lground=0.25n
.param lvss={lground} lvss_deg={lground}

* wire loss, ohm a henry
* The S-parameter copy takes 0.15 ohm a nH, a 25 um gold wire near 1 GHz. ind_q10's loss is
* fixed at 2.44 GHz and would damp the supply resonance near 1 GHz that this bench looks for, so
* only the gain copy takes it.
.param low_loss=0.15e9 q10_loss={2*3.14159265*2.44e9/10}

* macro on the chip's ground, each pin bonded to the board
* The pad capacitance returns to the chip's ground, as on the die.
.subckt packaged board out en vdd_board chip loss=0.15e9
xpackage board pad chip package
xdut pad out en vdd chip deg_ground lialna
xsupply vdd_board vdd bondwire l={lsupply} r={loss*lsupply}
xground chip 0 bondwire l={lvss} r={loss*lvss}
xground_deg deg_ground 0 bondwire l={lvss_deg} r={loss*lvss_deg}
.ends packaged

* S-parameter copy: port 1 on the board's ground, port 2 on the chip's
vsupply vdd_s 0 {vdd}
venable en_drive 0 {vdd}
renable en_drive en_s 1k
vsrc1 src1 0 dc 0 ac 1
xport1 src1 p1 port
xsparam p1 p2 en_s vdd_s chip_s packaged loss={low_loss}
xport2 src2 p2 port
vsrc2 src2 chip_s dc 0 ac 0

* gain copy: port on the board's ground, mixer load and LO drive on the chip's
vsupply_gain vdd_g 0 {vdd}
renable_gain en_drive en_g 1k
vsrc src 0 dc 0 ac 1
xport src p_g port
xgain p_g mix en_g vdd_g chip_g packaged loss={q10_loss}
xmixer mix lo_on lo_off chip_g mixer_load
vlo_on lo_on chip_g {vdd}
vlo_off lo_off chip_g 0

.control
set wr_vecnames
set wr_singlescale
op
wrdata op.txt i(vsupply) i(vsupply_gain)

* band: S11 and gain
ac lin 17 2.40e9 2.48e9
wrdata sp_band.txt v(src1) v(p1)
wrdata gain.txt v(src) v(mix) v(chip_g)

* drive port 1, then port 2
* 200 points a decade resolve a supply resonance of Q near 50.
ac dec 200 0.1e9 10e9
wrdata sp_port1.txt v(src1) v(p1) v(p2) v(chip_s)
alter @vsrc1[acmag] = 0
alter @vsrc2[acmag] = 1
ac dec 200 0.1e9 10e9
wrdata sp_port2.txt v(src2) v(p1) v(p2) v(chip_s)
.endc
.end
