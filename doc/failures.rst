Design failures
===============

Each entry gives what failed, its cause and the fix.

Cascode level above the supply
------------------------------

M1's drain was planned to sit at vbias, with vcas at vbias plus VGS of an M2 replica. With body
effect the cascode needs 0.90 to 0.97 V of VGS at 52 uA a finger, so vcas would have reached
1.71 V at tt and 1.85 V at ss on a 1.62 V supply. The replica is now cascoded like M1 by an M2
replica at vcas, and vcas is VGS of a diode-connected M2 replica plus the reference current
through Rlevel. M1's drain sits at 0.35 to 0.56 V and follows its replica's.

Low-Vt mirror leakage
---------------------

A pfet_01v8_lvt mirror leaked 283 nA a device with en low at ff, 125 C and 1.98 V, which gave
0.58 uA of standby current. The mirror uses pfet_01v8 at L 2 um, which has enough headroom once
M1's drain no longer sits at vbias. Standby is now 14 nA at that case. Both standby figures are
the startup testbench's, read 2 to 3.5 us after the supply ramp, before the leakage has settled.

Slow start-up at ss_cold
------------------------

The first start-up released the kick when vbias reached the sense device's threshold. At ss_cold
the loop was then left at about a quarter of its current with vcas below vbias, so the cascodes
starved the 1:K pair and the loop gain sat near one. The supply current crept for 4 us and
settle_us read 5.27 us. The sense device is now one M1 finger against a 41 kohm bleed, so the
kick holds until the loop carries a good part of its final current. settle_us is 1.22 us at
ss_cold.

Bleed switch leakage
--------------------

The bleed that feeds the start-up's kick node is switched off with en low. A minimum-length
switch leaked 217 nA at ff, 125 C and 1.98 V, against 13 nA for the rest of the macro. The
switch is now L 1 um, and standby is back to 13 nA at that case, read like the figures of the
mirror's note.

Post-script warning read as a figure
------------------------------------

An early S-parameter reduction took the logarithm of a whole network, including an S12 of zero
in a stand-in circuit. Python's warning, printed by the post script, contained the text
``out = 20 * np.log10(z)``, and the run reported a figure named ``out``. The reduction now takes
the logarithm only of the values that it prints.

Tone gain read low without forced steps
---------------------------------------

The whole bench forces time points over the tone window with a pulse source. With a pulse whose
edges were spread over its whole period, ngspice placed no close breakpoint pairs, the step was
left to the truncation-error control, and the tone gain read 15.84 dB against 16.59 dB from the
gain bench at tt. Breakpoint pairs every 40 ps read 16.58 dB in a quarter of the time of the
earlier 5 ps pairs, which the extracted core needs (19 s against 5 s on the schematic).

Gain lost to the drawn core
---------------------------

The first extraction of the drawn core read 15.91 dB of gain and -15.5 dB of S11 at tt, against
16.59 dB and -17.0 dB on the schematic with estimated wire loads. The gate picked up about
70 fF to ground (the Cdc top plates' metal4 and the gate and vcas contact bars of the finger
rows), which no estimate held, and the drain about 100 fF against the 40 fF estimate. Lg was
retuned to 7.1 nH and Ctank to 0.58 pF, which gave 16.07 dB and -16.7 dB.

Layout rules that the unit shapes do not cover
----------------------------------------------

The first draw of the bias failed DRC in both decks: nwell taps more than 15 um from the far
fingers of the 56 um mirror rows (Magic's LU.3), nsdm and psdm slivers between finger rows
0.6 um apart (nsdm.1, psdm.1), and RPM gaps between stacked resistor rows (rpm.2). The stage
failed psdm.1 where its side tap met the end taps. Tap strips now run between the mirror rows
under one nwell, the implants and RPM are filled across the gaps, and the side tap stops short
of the end taps. A separate met3 shape must also clear a MIM bottom plate by 1.4 um (capm.2b),
which every riser beside a MIM now does.

Model fit without a cascode node
--------------------------------

The first model drove the drain straight from the input device's transconductance, with Cgs and
Cgd as its only capacitances. Fitted to the extracted core's admittances at lg, deg and drain,
it missed them by 18%. A cascode node with its own capacitance (mid carries about 140 fF after
extraction, review T1) brought the miss to 4%, and a transcapacitance term to 0.5 to 0.65% at the
four corners. Cdc could not be identified from the port runs at all (the fit drifted to 1.7 to
2.7 pF against about 9.5 pF), so the model bench reads it from the capacitors of the extracted
netlist between lg and the gate.

Current set by the diffusion lengths
------------------------------------

Every figure of the first drawn core was signed off on an extraction that writes no sa, sb or sd.
Simulated with the drawn lengths, finger by finger, the macro drew 8.65 mA at tt (15.6 mW against
the 12 mW limit), because the replica and K fingers sat in short islands and M1's in long rows.
The bias was redrawn in rows of M1's length and pattern with end dummies, and the schematic now
carries the drawn lengths for signoff/lialna_lde.toml. It draws 5.076 mA at tt.

Diffusion lengths out of reach of the device form
-------------------------------------------------

The first mirror's xpref held both ends of each of its four rows. No single sa = sb on a
32-finger device at sd 0.33 um gives its drawn average stress, so layout/diffusion.py fails on
it. End dummies on the redrawn mirror bring every device within reach.

Spread with a draw for each finger
----------------------------------

A reference of 8 fingers with K of 16 and equal branches met the spread on the schematic (4.2%)
but gave 6.1% over 30 extracted samples, where every finger draws its own mismatch and the kit's
mismatch grows for narrow devices. The reference now has 12 fingers and the K side runs at a third
of its current, for the same total current, and 30 extracted samples give 5.1%.

Slow start-up with the larger replica
-------------------------------------

With the enlarged pair, start-up read 4.05 us at ss_cold. The sense finger released the kick once
vbias was near its final value, while vcas was only 0.62 V, so the cascodes starved the replica
and the loop crept. The sense is now one period of M1 and M2 with its cascode at vcas, and
start-up takes 0.69 us at ss_cold.

Bias drawing faults
-------------------

The redrawn bias failed DRC and LVS several times on its way: nwell tap strips fell onto the
dummy gates' second head row (the mirror row pitch went from 12.3 to 13.5 um), the two halves of
k_drain were left unjoined (a met2 link below the rows joins them), one ref_drain band shorted
pgate when the outer replica moved to the row ends (the bands are now drawn per group of
islands), and a via half outside the rbleed foot left a met1 notch.

Input loaded by the first stage redraw
--------------------------------------

The first redraw of the stage put the gate bars 0.14 um from the vcas bars and the ring, used a
4 um gate spine, and contacted the Cdc shield inside its area. Extraction added 28 fF on the gate
and gave lg 114 fF to vss, and S11 at tt read -11.9 dB. The bars are now 0.4 um from vcas and
0.55 um from the ring, the spine is 1.5 um wide, and the shield is contacted at its edge only.
Stacking met2 on the gate bars, tried to lower their resistance, raised drain-to-gate coupling
from 1.8 to 4.7 fF and was dropped.

Wide-metal spacing in the stage
-------------------------------

The deg straps' met2 ended 0.2 um from the 4 um drain bus, where wide met2 needs 0.28 um, and the
6 um deg spine's met3 came 0.3 um from the vcas strap, where wide met3 needs 0.4 um. Rfeed's
implant also came within 0.075 um of the ring's psdm. The straps stop 0.3 um short, the spine
stops at the top row's deg band, and Rfeed moved 0.35 um.

Oscillation in a package
------------------------

With a supply bondwire, 0.25 nH of shared ground and the 20 pF bypass undamped, mu fell to -0.96
near 1 GHz and abs(S11) reached 1.9. The chip's ground resonated against the board through the
ground wire and through the bypass in series with the supply wire. A ground pin of its own for
Ldeg alone left mu at -0.90, and a damped branch beside the whole 20 pF still failed with 0.35 nH
of ground. The fix is the vss_deg pin and a bypass of one undamped 5 pF unit beside 35 pF behind
7.6 ohm. Returning the bypass or the tank to vss_deg made the macro less stable.

Short resistor body in Magic
----------------------------

A res_high_po body of 0.5 um failed Magic's poly width rule, because Magic reads each terminal
0.08 um into the body and leaves 0.34 um. The damping units are drawn at 0.6 um.

Zero resistance read as 1 pohm
------------------------------

ngspice replaces a zero resistor with 1e-12 ohm and then solved with errors near 5e-4. A lossless
bondwire in the package bench read wrong, and the series script read 15.82 dB of gain instead of
16.07 dB on an unchanged extraction. The bondwire now floors its resistance at 1 uohm, and the
series script leaves a zero resistor out.

Damping bank across the en strap
--------------------------------

The damping resistors were first placed at a fixed height, above the en strap of the first bias.
The redrawn bias put its en pin 8 um higher, so the strap crossed the bank's vdd rails and LVS
found en shorted to vdd, and the damped node then missed its top plate. The bank is now placed
from the en pin's height, and the damped node reaches its plate in met4 at any height.

Differential input match at the first sizes
-------------------------------------------

The first cut of lialna_diff (64 fingers a half, Lg 11 nH set by hand, no wire loads) gave
Sdd11 of -5.0 to -5.5 dB at every corner, against the -7 dB row. Lg had not been sized against
the half's own input capacitance and the loads on lg. The half was then sized on a testbench of
its own with the estimated wire loads (77 fF on lg), which alone moved Sdd11 to -13.3 dB, and
with 56 fingers and Lg 11.1 nH it reads -16.7 dB at tt and -15.5 dB at the worst corner.

Common-mode oscillation in a package
------------------------------------

With the core built as lna_core (bias bypass to vss, 5 pF of supply bypass undamped) and one vss
wire of 0.25 nH, the common-mode mu of lialna_diff fell to -0.68 near 0.9 GHz with no wire on
vss_cm, and to 0.58 with 0.25 nH, while the differential mode stayed stable. Both halves' return
currents share the vss wire, and its bounce reached the cascode gates through the vcas bypass
and the inputs through the pads. The bias bypass then went to vdd and the whole supply bypass
behind 15 ohm, which held only with two vss pads (0.19 nH). A review showed mu 0.983 with one
pad of 0.25 nH and 0.70 at 0.3 nH. The supply bypass now also returns to vss_cm, so that the
common mode's supply current closes on the die. The least common-mode mu is 1.0001 over every
package case with one or two vss pads.

Common mode unstable with an ordinary vss wire
----------------------------------------------

The fix above held vss only up to about 0.27 nH. With 1 nH of supply wire, 0.25 nH on vss_cm
and low-loss wires, the common-mode mu at tt on the schematic was -0.19 near 1.72 GHz with
0.5 nH on vss and -0.84 near 1.68 GHz with 1 nH (abs(Scc11) 1.46), and 0.78 and -0.44 with
vss_cm tied to vss on one 0.5 or 1 nH wire. The vss wire carried both the outputs'
common-mode return (Ctank, Cout and the mixers) and the input network's parasitics (the pads and
the Cdc plates over their tap shield), so it fed the outputs back to the inputs. Returning the
pads (at least 150 of their 200 fF) and the lg loads to vss_cm broke that loop for every case
with a wire of its own on vss_cm. The gate's poly loads did not need to move. With vss_cm and
vss on one wire that loop is the ground itself, and an 80 ohm feed resistor between vdd and
both tanks, which the differential mode does not see, now damps it. An ideal 50 ohm feed still
left mu at 0.98 at ff_cold. A 10 ohm tail resistor under the common node raised the
common-mode rejection by 1 to 2 dB where vss_cm had its own wire, but alone it left the tied
case at mu 0.04 (tt, 1 nH), and without the replica copying its drop the supply current fell
from 5.9 to 4.0 mA, so it was not kept. The Cdc units became the upper MIM, because their met3 plates
over the li1 shield would have loaded lg with 135 fF instead of 76 fF and cost 0.6 dB of gain
after the retune.

Half testbench off the differential mode
----------------------------------------

The half testbench drove the p half alone. Once the tanks hung from the feed resistor, the p
half's signal current flowed through it, and the testbench read 12.4 dB of gain and 3.1 dB of
noise figure at tt, where the differential decks read 15.46 dB and 2.32 dB. It now drives both
halves in antiphase and reads the differences, and agrees with those decks within 0.001 dB.

Step settling read as ringing
-----------------------------

With the feed resistor, the common-mode step row read 0.32 to 0.38 at tt against its 0.1 limit,
with every wire at zero too. The record held no ringing. The step lifts both gates for the
time of Rfeed with Cdc (about 0.2 us), the pair's extra current drops the feed by about 40 mV,
and the outputs pass that drop through Cout to the mixers, where it fades with their IF
networks over about 20 ns. The row now reads the ringing as what stays after a 2 ns moving
mean, which keeps resonances from about 0.5 GHz up, and the settling is printed as
settle_ratio (0.24 to 0.50).

Operating point of the package testbench
----------------------------------------

Since the feed resistor, ngspice's first Newton solve fails in most runs of the differential
package testbench, whose three copies of the macro hang on bondwires with a 1 uohm floor, and
gmin or source stepping completes it. In four of its 72 runs source stepping also failed
and the transient operating point took over, which the sign-off run notes. The solution is
still the working one, because the testbench fails any run in which a copy's supply current is
below the 2 mA floor. More Newton iterations, more stepping, a smaller gmin, a shunt
conductance on every node and the default pivrel each moved the fallback to other cases, and
with the feed replaced by an ideal resistor it still occurred, so it is left as it is.

Package copies that disagreed
-----------------------------

Two equal copies of the macro in the differential package testbench differed by 0.005 dB of gain
with no ground return inductance (ss_hot, 0.5 nH of supply wire). At ngspice's default pivrel of
1e-3 the sparse solver lost precision on the bondwires' 1 uohm floor. KLU kept the copies equal,
but its operating point failed at ff_cold and fell back to a transient one. The package
testbenches of lialna_diff set pivrel to 0.1, which leaves at most 0.0006 dB between copies with
no fallback.

Probe of a net that became a port
---------------------------------

The half testbench first probed xhalf_p.mid, which stopped existing once mid became a port of
lna_half for the wire loads, and the run failed under signoff sim. It now probes the core's net
mid_p.

Tank implant and wide-metal spacing
-----------------------------------

The first drawing of the tank failed two DRC rules. Its tap strip sat 0.7 um below the resistor
row, as under Rbias, but without the psdm fill that the bias draws across that gap, so the two
psdm shapes were 0.375 um apart where 0.38 um is needed. A psdm fill from the strip to the row
fixed it. The met4 on Cout's drain ledge joins the strap from Ctank's top plate and so counts as
wide metal, which needs 0.4 um to Cout's top plate, where it had 0.3 um. The ledge's met4 now
ends 0.1 um short.

Model noise sized to the answer
-------------------------------

The model's noise was one white voltage source in series with rf_in, scaled until the model's
noise figure equalled the transistors' at 2.44 GHz. The comparison was therefore circular, and
the source ignored the source reactance. The model now gives every loss its thermal noise and
takes the core's gate, source and drain noise currents, with their correlations, from a .noise
run of the extracted core at its pins, and the row model_nf holds the model's noise figure
within 0.3 dB of the noise bench over the band.

Singular gate in the model
--------------------------

The model's gate reached the rest of the circuit only through capacitors. Every model deck
logged a singular matrix there, gmin and source stepping failed, and only ngspice's transient
operating point found the solution. The model now holds Rfeed from the gate to AC ground, read
from the extracted netlist like Cdc (15.0 kohm at tt), and the model bench fails any run whose
log reports a singular matrix, failed stepping or a transient operating point.

Model fitted off the macro's bias
---------------------------------

The core was fitted with deg at 0 V and drain at vdd, while the macro holds deg at 3.7 mV and
drain 25 mV under vdd at tt, through the coils' series loss. The core then drew 4.49 mA against
4.26 mA, gm read 82.8 against 80.0 mS, and the model's gain read 0.18 dB high at tt. The bench
now solves the whole macro's operating point first and holds the core's pins there, and the
model reads 0.07 to 0.09 dB low at every corner.

Cascode capacitance dropped by the compiler
-------------------------------------------

The first test of the compiled model against the fit's admittances missed by up to 2%. The
cascode's capacitance, written as c_cascode * ddt(V(drain, mid)) after the other terms of its
contribution, had no effect in ngspice, even at 1 nF. It is now written as
ddt(c_cascode * V(drain, mid)), as are the noise correlations' quadrature terms, and the
compiled model agrees with the fit within 2e-9.

Solver warning read as a figure
-------------------------------

At ss_cold a trial step of the core fit overflowed exp(). NumPy's warning printed the source
line "values = dict(...)", and the sign-off command recorded a figure named values with no
number. The fit now silences overflow inside the solver, which refuses such steps anyway, and
its results are unchanged.

Rfeed's noise counted twice
---------------------------

With Rfeed in the model carrying its own thermal noise, the core's measured gate noise current,
which already holds Rfeed's noise, counted it a second time (about 0.06 dB of noise figure at
tt). Taking 4kT/Rfeed out of the mapped gate term left a correlation matrix that no set of
sources can give, because the gate's cross terms, read from sums of much larger port spectra,
are not precise enough. Rfeed's noise therefore stays in the core's gate current, and Rfeed is
noiseless in the model.

Planted slip that stopped the measurement
-----------------------------------------

The first planted slip in the model bench doubled g2. It failed model_iip3 by 4.5 dB at three
corners, but at ss_cold the model's IM3 then moved 3.36 dB/dB between -30 and -25 dBm, the
two-tone reduction refused the record, and the sign-off run counted the fault as not caught.
The slip is now a second-order inversion that leaves out the drain transfer, which fails
model_iip3 by 3.1 to 4.1 dB at every corner with valid records.
