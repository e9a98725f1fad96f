lialna datasheet
================

lialna is a low-noise amplifier hard macro for 2.40 to 2.48 GHz on SKY130 at 1.8 V, for the
receiver of an industrial wireless-sensor radio. It is an inductively degenerated cascode that
drives a passive mixer through a tuned LC load. A constant-gm beta multiplier with its own
start-up biases the input device, and an enable pin powers the macro down.

The gain is set by a resistor ratio. The bias makes gm of the input device follow 1/Rbias, and a
shunt of the same poly resistor unit sets most of the tank load, so the voltage gain follows
Rload/Rbias over process and temperature. Over the four sign-off corners the gain moves by
0.38 dB.

The drawn parts are the core, lna_core, which contains the input and cascode devices, the bias
and the supply bypass, and the output tank, lna_tank. The three coils are lumped models and are
not drawn, so you place them at chip level as described in Integration below.
Ldeg returns through a ground pin of its own (vss_deg), and the core's supply bypass is damped,
so the macro stays stable with the supply and ground bondwires of the Pins table.

Block diagram
-------------

::

   50 ohm port
        |
   bondwire 1 nH                     +------------------+
        |                            | lna_core         |
      rf_in --- Lg 6.9 nH ---- lg ---+ M1, M2           +-- drain --+-- Lout 4 nH -- vdd
        |                            | Cdc, Cex, Rfeed  |           |
    Cpad 200 fF             en ------+ lna_bias         |           +-- Rload, Ctank (lna_tank)
        |                            | damped bypass    |           |
       vss                           +--------+---------+           +-- Cout (lna_tank) -- rf_out
                                              | deg                                        |
                                         Ldeg 0.56 nH                                  mixer load
                                              |
                                            vss_deg

M1 is the input device and M2 its cascode. Cdc couples lg to the gate of M1, Rfeed feeds the
gate from the bias, and Cex pads the gate-source capacitance. Lg, Ldeg, Lout and the tank (Rload,
Ctank and Cout) lie outside lna_core. The bondwire, the pad capacitance and the mixer load belong
to the testbench.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Direction
     - Description
   * - rf_in
     - input
     - RF input at the pad, through Lg to the core. The gate is DC-blocked on chip by Cdc.
   * - rf_out
     - output
     - RF output to the mixer, DC-blocked by Cout.
   * - en
     - input
     - Enable, active high at vdd. When en is low every bias node is pulled to a rail.
   * - vdd
     - supply
     - 1.62 to 1.98 V.
   * - vss
     - ground
     - Ground of the core, the tank, the pad and the mixer. Bond it with at most 0.25 nH, or
       0.3 nH when vss_deg has 0.25 nH.
   * - vss_deg
     - ground
     - Return of Ldeg. Bond it to the board on a wire of its own, apart from vss, with at most
       0.5 nH.

The limits are the longest swept wires of the lialna part of ``make ground-sweep`` at which mu
stays above 1 and the gain at least 12 dB at tt, ss_cold and ff_cold, on the extracted core and
tank with 1 nH on vdd and 0.25 nH on the other ground pin. The limits do not hold together:
0.3 nH on vss fails with 0.5 nH on vss_deg (gain below 12 dB at ss_cold) and with a vss_deg wire
shorter than 0.25 nH (mu below 1).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply voltage vdd
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - -40
     - 27
     - 125
     - C
   * - Signal frequency
     - 2.40
     - 2.44
     - 2.48
     - GHz
   * - Source impedance
     -
     - 50
     -
     - ohm

Every testbench drives rf_in from a 50 ohm port through a 1 nH bondwire of Q 10 and a 200 fF pad
capacitance. The gain, noise, start-up and whole-macro testbenches load rf_out with a passive
mixer, and the S-parameter testbench with a second 50 ohm port. The mixer load is a pair of
nfet_01v8 switches (W 10 um in 2 fingers, L 0.15 um) with their drains joined at rf_out. The on
switch has its gate at vdd and the off switch at vss, each through 50 ohm. Each switch source
carries 0.3 pF of cap_mim_m3_1 and 20 kohm of res_high_po to vss. At 2.44 GHz this load measures
0.40 to 1.13 kohm in parallel with about 0.3 pF over the corners (Device sizing, section Mixer
load). Every gain figure is the voltage at the mixer input divided by the available voltage of
the port, which is half its open-circuit voltage. The noise figure is referred to a 290 K source.

These testbenches return every node to an ideal ground. The package testbench gives every supply
and ground pin its own bondwire to the board instead: 0.5, 1 or 2 nH on vdd and 0.25 nH on vss and
on vss_deg, with a loss of 0.15 ohm a nH for mu and S11 and a Q of 10 for the gain. The pad
capacitance, the mixer load and port 2 return to the chip's ground, and each port is read across
its own terminals.

The macro is characterised at four corners.

=========  =======  ==========  ===========  ===========
Corner     Process  Supply (V)  Temperature  Res and cap
=========  =======  ==========  ===========  ===========
tt         tt       1.8         27 C         typical
ss_hot     ss       1.62        125 C        high
ss_cold    ss       1.62        -40 C        high
ff_cold    ff       1.98        -40 C        low
=========  =======  ==========  ===========  ===========

Electrical characteristics
--------------------------

The figures come from the runs below. In the sign-off run the benches simulate lna_core and
lna_tank as Magic extracts them from their layouts (capacitance only), with the coils from their
netlist. The sign-off command prints "met on the schematic" against every row of
signoff/lialna.toml, because ind_q10 is a listed cell with no layout: it is a lumped model of the
specification's Q 10 coils, and no layout draws it. Its note "simulated from the SPICE netlist"
names ind_q10 alone, so every other figure of that run is from the extracted core and tank. The extraction has no diffusion lengths and no gate or
source resistance, and only the package bench has bondwires on the supply and ground, so read
each figure with its run's omissions (Device sizing, sections Diffusion lengths, Gate and source
resistance and Package).

.. list-table::
   :header-rows: 1
   :widths: 12 48 40

   * - Run
     - Command
     - What it simulates
   * - Sign-off
     - ``signoff run signoff/lialna.toml`` (signoff 1.6c), in a CI run on a clean clone. It ends
       in SIGNOFF PASS. The package rows run at 0.5, 1 and 2 nH of supply wire. The figures that
       are no row (S21, supply current, mu from 1 GHz, the transistor two-tone) are printed by
       the same run's benches.
     - extracted lna_core and lna_tank, with ind_q10 from its netlist
   * - Plots
     - ``signoff sim signoff/lialna.toml BENCH --corner tt,ss_hot,ss_cold,ff_cold --samples 0``
       for the sparam, gain, noise and startup benches, as run by ``make plots``
     - the same
   * - Diffusion
     - ``signoff sim signoff/lialna_lde.toml BENCH --corner tt,ss_hot,ss_cold,ff_cold`` for the
       gain, startup and whole benches. ``signoff run signoff/lialna_lde.toml`` in the same CI run
       ends in SIGNOFF PASS.
     - the schematic of lna_core with the drawn sa, sb and sd, without wiring capacitance
   * - Core
     - ``signoff run signoff/lna_core.toml`` (signoff 1.6c), in the same CI run. It ends in
       SIGNOFF PASS.
     - drawn lna_core alone: DRC, LVS, extraction and a gain row

The limits are the specification's, except the rows marked as project rows, whose limits are the
project's own. A stretch limit is printed by the sign-off run and gates nothing.

.. list-table::
   :header-rows: 1
   :widths: 30 13 9 9 9 9 11 10

   * - Parameter
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Run
     - Source
   * - Voltage gain at 2.44 GHz (dB)
     - at least 12
     - 15.92
     - 15.87
     - 15.54
     - 15.81
     - Sign-off
     - extracted core and tank
   * - Noise figure, worst in 2.40 to 2.48 GHz (dB)
     - at most 5.0, stretch 3.5 at tt
     - 2.02
     - 2.78
     - 1.74
     - 1.50
     - Sign-off
     - extracted core and tank
   * - S11, worst in 2.40 to 2.48 GHz (dB)
     - at most -7, stretch -10 at tt
     - -14.1
     - -13.0
     - -13.0
     - -15.0
     - Sign-off
     - extracted core and tank
   * - S21 at 2.44 GHz, 50 ohm load (dB)
     -
     - 9.98
     - 9.58
     - 9.52
     - 10.03
     - Sign-off
     - extracted core and tank
   * - Least mu, 0.1 to 10 GHz
     - above 1
     - 1.0002
     - 1.0002
     - 1.0002
     - 1.0001
     - Sign-off
     - extracted core and tank
   * - Least mu, 1 to 10 GHz (at 1 GHz)
     -
     - 1.046
     - 1.058
     - 1.058
     - 1.035
     - Sign-off
     - extracted core and tank
   * - Tone gain of the whole macro after enable, -40 dBm (dB)
     - at least 12
     - 15.91
     - 15.85
     - 15.53
     - 15.79
     - Sign-off
     - extracted core and tank
   * - Supply current, enabled (mA)
     -
     - 5.10
     - 5.08
     - 3.70
     - 5.47
     - Sign-off
     - extracted core and tank
   * - Supply power, enabled (mW)
     - at most 12 at tt
     - 9.19
     -
     -
     -
     - Sign-off
     - extracted core and tank
   * - Supply current's sigma over mean with mismatch, 30 samples (%), project row
     - at most 6 at tt
     - 5.12
     -
     -
     -
     - Sign-off
     - extracted core and tank
   * - Standby current with en low, at 125 C and 1.98 V (uA)
     - at most 1
     - 0.0039
     - 0.0027
     - 0.0027
     - 0.0084
     - Sign-off
     - extracted core and tank
   * - Start-up, en high to supply current within 5% of final (us)
     - at most 5
     - 0.44
     - 0.66
     - 0.69
     - 0.47
     - Sign-off
     - extracted core and tank
   * - Current after a 100 us supply ramp with en tied to vdd (mA), project row
     - at least 2
     - 5.10
     - 5.08
     - 3.70
     - 5.47
     - Sign-off
     - extracted core and tank
   * - Current after en is pulsed low for 2 us (mA), project row
     - at least 2
     - 5.10
     - 5.08
     - 3.70
     - 5.47
     - Sign-off
     - extracted core and tank
   * - Start-up after the enable pulse (us), project row
     - at most 5
     - 0.45
     - 0.67
     - 0.70
     - 0.48
     - Sign-off
     - extracted core and tank
   * - IIP3, tones at 2.40 and 2.44 GHz (dBm)
     - at least -12
     - -1.03
     - 0.07
     - -1.71
     - -1.31
     - Sign-off
     - model fitted on the extracted core and tank
   * - IIP3 of a transistor two-tone at the same tones (dBm)
     -
     - -1.59
     - -0.40
     - -1.43
     - -2.30
     - Sign-off
     - extracted core and tank
   * - Model IIP3 against the transistor two-tone (dB), project row
     - at most 1.5
     - 0.56
     - 0.47
     - 0.28
     - 0.99
     - Sign-off
     - model and extracted core and tank
   * - Model gain against the transistors at 2.44 GHz (dB)
     - at most 0.5 at tt
     - 0.09
     - 0.09
     - 0.07
     - 0.08
     - Sign-off
     - model and extracted core and tank
   * - Model noise figure against the noise bench, 2.40 to 2.48 GHz (dB), project row
     - at most 0.3
     - 0.017
     - 0.028
     - 0.016
     - 0.011
     - Sign-off
     - model and extracted core and tank
   * - Least mu in the package, 0.1 to 10 GHz, worst supply wire, project row
     - above 1
     - 1.0002
     - 1.0002
     - 1.0002
     - 1.0001
     - Sign-off
     - extracted core and tank, bondwires
   * - Least mu in the package, 1 to 10 GHz, worst supply wire
     -
     - 1.022
     - 1.031
     - 1.032
     - 1.013
     - Sign-off
     - extracted core and tank, bondwires
   * - S11 in the package, worst supply wire (dB), project row
     - at most -7
     - -10.9
     - -10.9
     - -11.0
     - -10.7
     - Sign-off
     - extracted core and tank, bondwires
   * - Gain in the package, worst supply wire (dB), project row
     - at least 12
     - 13.70
     - 13.35
     - 13.02
     - 13.86
     - Sign-off
     - extracted core and tank, bondwires
   * - Voltage gain with the drawn diffusion lengths (dB), project row
     - at least 12
     - 16.30
     - 16.48
     - 16.19
     - 15.93
     - Diffusion
     - schematic with diffusion lengths
   * - Start-up with the drawn diffusion lengths (us), project row
     - at most 5
     - 0.36
     - 0.68
     - 0.60
     - 0.43
     - Diffusion
     - schematic with diffusion lengths
   * - Supply current with the drawn diffusion lengths (mA), project row
     - 4.83 to 5.33 at tt
     - 5.08
     - 5.07
     - 3.69
     - 5.40
     - Diffusion
     - schematic with diffusion lengths
   * - Supply power with the drawn diffusion lengths (mW), project row
     - at most 12 at tt
     - 9.14
     -
     -
     -
     - Diffusion
     - schematic with diffusion lengths

The standby row replaces each corner's supply and temperature with 1.98 V and 125 C, where
leakage is highest, so ss_hot and ss_cold give the same figure. It is read 2 to 3.5 us after the
supply ramp, before the leakage has settled, so the settled standby current is higher than these
figures. The supply current is the operating point of the gain bench.

The gain spread over the four corners is 0.38 dB against the specification's limit of at most
3 dB (the goal gain_spread_db of the sign-off run).

The mismatch rows of the sign-off run use 10 fixed-seed samples on the extracted core and tank, and the
supply spread row 30.

.. list-table::
   :header-rows: 1
   :widths: 36 14 12 20 18

   * - Row
     - Limit
     - Corner
     - Worst
     - Range
   * - Voltage gain at 2.44 GHz (dB)
     - at least 12
     - tt
     - 15.79 (sample 5)
     - 15.79 to 16.24
   * - Start-up (us)
     - at most 5
     - tt
     - 0.48 (sample 1)
     - 0.36 to 0.48
   * - Start-up (us), project row
     - at most 5
     - ss_cold
     - 0.82 (sample 1)
     - 0.63 to 0.82
   * - Supply current's sigma over mean (%), project row, 30 samples
     - at most 6
     - tt
     - 5.12
     - 4.37 to 5.61 mA

The model's IIP3 is read at every corner from a two-tone transient of the model at -35, -30 and
-25 dBm a tone, where each IM3 product moves 3 dB for each dB of input. The transistor two-tone
of the whole macro runs beside it at -30 and -25 dBm a tone. Every sign-off figure of this table
is from ``signoff run signoff/lialna.toml`` on the committed design.

Curves
------

The pictures below are generated by ``make plots`` (doc/plots.py), and each PNG file names its
generator and the run in a text chunk. The script makes the plots run of the table above on the
extracted core, with every corner of a bench in one call, and reduces the files that each run
leaves with the benches' own measurement code (benches/measure.py). The figures that these runs
print are the same as those of the sign-off run.

.. figure:: plot_sparam.png

   S11 and S21 from 0.1 to 10 GHz at tt, from the sparam bench. The band is shaded.

.. figure:: plot_gain.png

   Voltage gain into the mixer load over the band at the four corners, from the gain bench.

.. figure:: plot_noise.png

   Noise figure over the band at the four corners, from the noise bench.

.. figure:: plot_startup.png

   Supply current after en rises at the four corners, from the startup bench. The dots mark
   where the current stays within 5% of its final value.

.. figure:: plot_two_tone.png

   Output and IM3 power against input power a tone at tt, from the model (lines) and from the
   transistor two-tone of the whole macro (points), both from the model bench. The output power
   is the mixer-input voltage given as dBm in 50 ohm.

Integration
-----------

You must place the coils beside the core and the tank at chip level. Their values, and the
tank's, are below, as every figure in this datasheet was simulated with them.

.. list-table::
   :header-rows: 1
   :widths: 14 50 36

   * - Part
     - Value
     - Between
   * - Lg
     - 6.9 nH, Q 10 at 2.44 GHz
     - rf_in and core pin lg
   * - Ldeg
     - 0.56 nH, Q 10 at 2.44 GHz
     - core pin deg and vss_deg
   * - Lout
     - 4 nH, Q 10 at 2.44 GHz
     - vdd and core pin drain
   * - Rload
     - three res_high_po units of 5.73 by 4 um in parallel (100 ohm at tt)
     - drain and vdd
   * - Ctank
     - cap_mim_m3_1, 17 by 17 um (0.58 pF), top plate on drain
     - drain and vss
   * - Cout
     - cap_mim_m3_1, 19.85 by 19.85 um (0.80 pF), bottom plate on drain
     - drain and rf_out

Rload must be built from the same res_high_po unit as Rbias inside the core, because the gain
follows their ratio. The tank is drawn (layout/tank.py) with Rload in the Rbias unit's
orientation and pitch between dummies. Ctank is tuned against the drain capacitance of the
extracted core and tank, so a change of the drain wiring or of Lout must be followed by a new
value of Ctank. Lg is tuned
against the bondwire, the pad and the Cdc bottom plates on lg, so a different package or pad
needs a new Lg.

Bond vss_deg to the board on a wire of its own. With Ldeg on the shared ground of the tank, the
bypass and the pad, the macro turned negative-resistance near 1 GHz with 0.25 nH of ground wire.
The core's bypass holds one 5 pF MIM straight across the supply and seven behind 7.6 ohm, which
damp the supply wire's resonance with the bypass. The package rows hold with 0.5 to 2 nH on vdd
and 0.25 nH on each ground pin. The wire on vss_deg adds to Ldeg, and the match and gain in the
table were simulated with it.

With en low the macro draws only leakage. When en rises, the start-up circuit pulls the bias
loop out of its zero-current state, and the supply current settles within 0.69 us at the worst
corner. You can also tie en to vdd, in which case the macro starts as the supply ramps (shown
for a ramp of 100 us).

Layout
------

.. image:: lna_core_layout.png

The picture is generated from the GDS by ``make picture`` (doc/layout_png.py). The core measures
50,768 um2 (lna_core.area_um2 of the core run) and the tank 1,260 um2 (lna_tank.area_um2 of
``signoff run signoff/lna_tank.toml``). Both are drawn by the klayout.db scripts in layout/ and
pass DRC in the kit's KLayout deck and in Magic, LVS with netgen, and extraction in their own
runs. The GDS is written by ``make layout`` and is not kept in the repository.

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - Core pin
     - Metal
     - Edge
   * - lg
     - met2
     - left, to Lg
   * - deg
     - met2
     - bottom, to Ldeg
   * - drain
     - met2
     - top, to Lout and the tank
   * - en
     - met2
     - right
   * - vdd
     - met4
     - top of the supply bypass
   * - vss
     - met2
     - bus below the blocks, the one substrate tap net

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - Tank pin
     - Metal
     - Edge
   * - drain
     - met2
     - left, to the core's drain and Lout
   * - out
     - met4
     - right, on Cout's top plate
   * - vdd
     - met2
     - bottom, under Cout
   * - vss
     - met2
     - bottom, beside vdd, the substrate tap

Model
-----

model/lialna.va is a Verilog-A description of the macro for OpenVAF, from rf_in (after the
package) to the mixer input. ``make model`` compiles it into build/model/lialna.osdi, which you
load in ngspice with ``pre_osdi`` or through the osdi key of a signoff configuration's [spice]. It
serves the records that are too long for the transistor testbenches, such as full linearity
sweeps and long spectra. It carries no bias, so every node sits at 0 V DC, and its gate reaches
AC ground through Rfeed, so a plain operating point solves.

========  ======  ===============================================================
Pin       Type    Function
========  ======  ===============================================================
rf_in     input   RF input after the bondwire and pad
rf_out    output  mixer input, behind Cout
vss       ground  ground of the core, the tank and the mixer load
vss_deg   ground  return of Ldeg, tied to vss for lialna
========  ======  ===============================================================

The model contains:

- Lg, Ldeg and Lout with series loss for Q 10 at 2.44 GHz, as in the top level, with Ldeg
  returned to vss_deg, so that two instances can join at a common node,
- Cdc from lg to a gate node, Rfeed from the gate to AC ground, Cgs, Cgd, a gate-to-cascode
  capacitance and the lg and gate capacitances to ground,
- a transconductance gm*v + g2*v^2 + g3*v^3 of the gate-source voltage, acting over Ldeg, with a
  transcapacitance term,
- the cascode as a node of its own, with its transconductance, conductance and capacitance,
- the tank (Rload, Ctank, Cout) and an output third-order term,
- the mixer load as a parallel R and C, which you switch off with mixer=0 when your own mixer
  loads rf_out,
- the thermal noise of each loss at the circuit's temperature (the coils' series loss, Rload and
  the mixer shunt, whose noise is scaled by mixer_noise_ratio), and the core's noise as three
  currents from the gate, source and drain nodes with their complex correlations at f_noise.
  Rfeed's thermal noise is part of the gate current.

The model bench (``signoff sim signoff/lialna.toml model --corner CORNER``) first solves the
whole macro's operating point. It then holds lg, deg and drain at their DC voltages there (3.7 mV
on deg and 1.775 V on drain at tt) while it fits the extracted core at those pins on its own
bias, from admittances and from a two-tone run. Cdc and Rfeed are read from the extracted
netlist, since the pin runs cannot separate them. The tank and the mixer load are fitted from
the drawn tank's extraction and the switch pair, and the output third-order term from core,
tank and switch pair at large signal. The noise comes from block runs too. The bench compares
the mixer load's noise with 4kT Re(Y) (0.79 at tt, because the switches' channel noise is lower
than a resistor's of the same conductance), and reads the core's short-circuit noise currents at
lg, deg and drain from a .noise run of the core, with their correlations, which it maps onto the
model's gate, source and drain. Nothing is scaled to the whole macro's answer. The bench fails
any run whose log shows that ngspice did not find the operating point directly.

The model's gain and noise figure are compared with separate transistor runs of the whole macro,
so the comparison is not circular. The figures below come from ``make model-params``, which runs
the bench at the four corners and gives the same figures as the sign-off run.

==========  ===========  ===========  ==========  ==========  ===========
Corner      Gain error   NF error     NF, model   IIP3,       IIP3 error
            (dB)         (dB)         (dB)        model       (dB)
                                                  (dBm)
==========  ===========  ===========  ==========  ==========  ===========
tt          0.09         0.017        2.03        -1.03       0.56
ss_hot      0.09         0.028        2.80        0.07        0.47
ss_cold     0.07         0.016        1.75        -1.71       0.28
ff_cold     0.08         0.011        1.51        -1.31       0.99
==========  ===========  ===========  ==========  ==========  ===========

The model reads 0.07 to 0.09 dB of gain low at every corner, and its noise figure is within
0.03 dB of the noise testbench over 2.40 to 2.48 GHz. At tt, most of the added noise factor
comes from the core (0.24) and the loss of Lg (0.20), followed by Rload and the bondwire. A test
compiles the model, runs it in ngspice from 1 to 5 GHz, and compares its admittances at rf_in,
rf_out and vss_deg with the fit's own description within 1e-7 of the largest entry.

The bench writes one parameter file a corner, model/lialna_tt.inc, lialna_ss_hot.inc,
lialna_ss_cold.inc and lialna_ff_cold.inc. Each holds a .model card named lialna_model with
every parameter, and its first line names the command that wrote it. You switch corners by
including another file. The Verilog-A defaults are the tt set. ``make model-params`` renews the
files, which must be committed with any change of the model, its bench or the blocks it is
fitted on, and a test fails on a missing, unknown or garbled parameter.

The deck below (tests/cases/model_example.spice) runs the model at tt in plain ngspice from the
project's root after ``make model``, once with its mixer load and once with mixer=0 into a load
of your own. It prints 15.84 dB and 15.83 dB.

.. code-block:: none

   lialna model at tt, gain at 2.44 GHz with and without its mixer load
   * Run from the project's root after make model: ngspice -b tests/cases/model_example.spice
   .include model/lialna_tt.inc

   * 50 ohm source, 1 nH bondwire of Q 10 and 200 fF pad
   vsrc src 0 dc 0 ac 1
   rsrc src board 50
   lbond board bond 1n
   rbond bond pad 1.533
   cpad pad 0 200f

   * the model with the mixer load inside it
   nlna pad rf_out 0 0 lialna_model

   * a second copy with mixer=0 drives the receiver's own mixer, here 625 ohm and 0.3 pF
   vsrc2 src2 0 dc 0 ac 1
   rsrc2 src2 board2 50
   lbond2 board2 bond2 1n
   rbond2 bond2 pad2 1.533
   cpad2 pad2 0 200f
   nlna2 pad2 rf_out2 0 0 lialna_model mixer=0
   rmixer rf_out2 0 625
   cmixer rf_out2 0 0.3p

   .control
   pre_osdi build/model/lialna.osdi
   ac lin 1 2.44g 2.44g
   * gain to the mixer input over the source's available voltage, half its open-circuit voltage
   let gain_db = db(v(rf_out) / 0.5)
   let gain_own_mixer_db = db(v(rf_out2) / 0.5)
   print gain_db gain_own_mixer_db
   .endc
   .end

The table gives the main parameters at tt (model/lialna_tt.inc).

==================  ============  ==========================================
Parameter           tt            Meaning
==================  ============  ==========================================
cdc                 9.50 pF       input coupling, from the netlist
r_feed              15.0 kohm     gate bias feed, from the netlist
cgs                 259 fF        gate to source
c_gate_mid          32.6 fF       gate to cascode node
gm                  80.0 mS       transconductance
g2                  0.309 A/V2    second-order term
g3                  -0.135 A/V3   third-order term
r_load              99.8 ohm      tank shunt
c_tank              642 fF        tank capacitance, with the drawn tank's wiring
r_mixer             625 ohm       mixer load, parallel R at 2.44 GHz
c_mixer             298 fF        mixer load, parallel C at 2.44 GHz
mixer               1             0 leaves the mixer load out
mixer_noise_ratio   0.785         mixer's noise over 4kT/r_mixer
in2_gate            1.87e-24      gate noise current, A2/Hz
in2_drain           1.25e-21      drain noise current, A2/Hz
==================  ============  ==========================================

Changes from the published 130 nm design
----------------------------------------

The published 2.4 GHz design in 130 nm CMOS at 1.2 V, from the lecture "Low Noise Amplifier"
(course "RF Integrated Circuits", Université Paris VI, section "Design Example I: A 2.4GHz LNA in
130 nm CMOS"), is context for lialna only. Its figures are simulated with lossless coils and no
package, so they do not compare one for one with the figures above. The table lists what changed
at 1.8 V, and the reasons follow it.

.. list-table::
   :header-rows: 1
   :widths: 22 36 42

   * - Item
     - Published 130 nm design
     - lialna
   * - Supply
     - 1.2 V
     - 1.8 V (1.62 to 1.98 V)
   * - Input device M1
     - 48.96 um, L 0.13 um, 3.31 mA
     - 96 fingers of 3 um (288 um), L 0.15 um, 4.2 mA at tt
   * - Lg
     - 48.65 nH, lossless
     - 6.9 nH, Q 10
   * - Ldeg, Lout
     - 0.3709 nH, 3 nH, lossless
     - 0.56 nH, 4 nH, Q 10
   * - Bias
     - mirror device M3 (5.08 um, a tenth of M1's current) with Rref of 1.811 kohm
     - constant-gm beta multiplier with start-up and enable, gain set by Rload/Rbias
   * - Input package
     - none
     - 1 nH bondwire of Q 10 and 200 fF pad
   * - Simulated results
     - gain 19.04 dB, NF 0.73 dB, S11 -24.24 dB, S21 17.03 dB, IIP3 -0.44 dBm, 3.8 mW
     - gain 15.92 dB into the mixer load, NF 2.02 dB, S11 -14.1 dB, S21 9.98 dB, IIP3
       -1.03 dBm (model) and -1.59 dBm (transistors), 9.19 mW, all at tt

Supply
  SKY130's thin-oxide devices (nfet_01v8, pfet_01v8) are 1.8 V devices, and the specification
  sets 1.62 to 1.98 V. The stack needs the headroom. With body effect the cascode needs 0.90 to
  0.97 V of gate-source voltage at its working current, and M1's drain sits at 0.35 to 0.60 V
  (Device sizing, section Bias). L 0.15 um is the kit's least length for nfet_01v8.

Lg
  At Q of 10, the published 48.65 nH would put about 75 ohm of loss in series with the gate at
  2.44 GHz, more than the source resistance, and its noise would dominate the noise figure.
  lialna raises the input capacitance instead, so Lg falls to 6.9 nH with about 11 ohm of loss.
  This loss is still the largest noise term of the design (lialna architecture, section Operating
  point and sizes).

Input device
  The wider M1 supplies about 350 fF of Cgg, which builds most of the capacitance that Lg, the
  bondwire and Ldeg resonate. It was sized at 17.4 uA/um, where it gives 58 mS and an fT of
  26 GHz. Its 3 um fingers are contacted at both ends with three licons a finger end, and its
  gate resistance is 1.85 ohm by estimate (Device sizing, section Gate and source resistance).
  The bias takes 0.9 mA of the 5.1 mA at tt for matching, so M1 carries 4.2 mA, and the power is
  9.19 mW at tt.

Bias
  A mirror from a reference resistor holds the current but not gm, and the load resistance moves
  with the poly corners. The beta multiplier makes gm of M1 follow 1/Rbias, and Rload is built
  from the same poly unit, so the gain follows Rload/Rbias. The gain moves by 0.38 dB over the
  corners. The loop has a zero-current state, so it carries its own start-up, and the enable pin
  pulls every bias node to a rail for standby.

Package
  The published design has no pad or bondwire. lialna is simulated with a 1 nH bondwire of Q 10
  and a 200 fF pad at rf_in in every testbench. They form an L-section ahead of the series input
  branch and add to Lg, so the match was tuned with them in place. The package testbench adds
  bondwires on every supply and ground pin, which made the degeneration's own ground pin and the
  damped bypass necessary.

Differential version
--------------------

lialna_diff holds the rows of lialna with differential ports. Two half stages of 56 fingers
share one bias, each half drives its own tank and mixer, and the two Ldeg coils join at vss_cm.
That node is a virtual ground for the signal, so the inductance of its bondwire acts on the
common mode only. Both tanks and their Lout coils hang from the core's feed node, which 80 ohm
feeds from vdd. The halves' signal currents cancel at feed, so only the common mode sees that
resistance, which damps the loop that a ground wire closes from the outputs back to the inputs.
The Cdc plates and the lg leads lie over an li1 shield on vss_cm, the damped supply bypass
returns to vss_cm and the bias bypass to vdd. The pair draws 5.86 mA at typical.

================  =========  ============================================================
Pin               Type       Function
================  =========  ============================================================
rf_in_p, rf_in_n  input      differential RF input, 100 ohm, through the bondwires and pads
rf_out_p,         output     differential RF output, each half DC-blocked by its Cout, to
rf_out_n                     the mixer
en                input      enable, high at vdd
vdd               supply     1.62 to 1.98 V
vss               ground     core, tanks, the pads' ESD devices and mixers, at most 1.5 nH
                             with 0.25 nH on vss_cm; fails beside a shorter vss_cm wire
vss_cm            ground     common node of the Ldeg coils and the input shields, its own
                             pin with at most 1.5 nH with 0.25 nH on vss, or joined to vss
                             on one wire of at most 1 nH
================  =========  ============================================================

You must shield each input pad on vss_cm, so that at least 150 fF of its capacitance returns
there, and keep its ESD device to at most 50 fF on vss, for example with a diode in a p-well
isolated by deep nwell on vss_cm and a clamp from vss_cm to vss. A pad that returns its
capacitance to vss lets the vss wire drive the inputs, and the common mode then turns
negative-resistance with 1 nH on vss. The wire limits are the longest swept wires of
``make ground-sweep`` at which the mu of both modes stays above 1 and the gain at least 12 dB
at the four corners, with 1 nH on vdd and 0.25 nH on the other ground pin, and each holds only
there, where it was swept. 1.5 nH on vss beside a shorter vss_cm wire, a down-bond for example,
fails: the common mode turns negative-resistance, and an inductive common-mode return at the
board, such as a balun's centre tap, makes it oscillate.

=====  ================  =====  ============================================================
Coil   Value             Q      Between
=====  ================  =====  ============================================================
Lg     11.1 nH, two      10     rf_in_p and lg_p, rf_in_n and lg_n
Ldeg   0.56 nH, two      10     deg_p and vss_cm, deg_n and vss_cm
Lout   4.8 nH, two       10     feed and drain_p, feed and drain_n
=====  ================  =====  ============================================================

The figures below come from ``signoff run signoff/lialna_diff.toml`` (signoff 1.6c) in the same
CI run, which ends in SIGNOFF OPEN with the model's two rows open. lna_core_diff is not drawn
yet, so every figure is from its schematic, which carries junction areas, the diffusion lengths
of the planned finger rows, wire loads estimated from lna_core's extraction and the input
shield estimated from Magic's coefficients. It has no gate or source resistance and no wiring
resistance. Gain is referred to the differential available voltage of the 100 ohm source, noise
figure to that source at 290 K, and S11 and mu are those of the mixed-mode network.

==========================================  ========  ========  ========  ========  ==================
Figure                                      tt        ss_hot    ss_cold   ff_cold   Limit
==========================================  ========  ========  ========  ========  ==================
Gain at 2.44 GHz (dB)                       15.46     15.32     15.02     15.45     at least 12
Noise figure, worst in band (dB)            2.32      3.10      1.98      1.77      at most 5
Sdd11, worst in band (dB)                   -16.8     -15.5     -15.8     -18.1     at most -7
Differential-mode mu, least                 1.0002    1.0002    1.0002    1.0001    above 1
Sdd21 at 2.44 GHz, 50 ohm loads (dB)        9.29      8.84      8.83      9.42
Tone gain after enable (dB)                 15.44     15.30     15.00     15.44     at least 12
Supply current (mA)                         5.86      5.83      4.27      6.25
Start-up (us)                               1.01      1.26      1.35      0.80      at most 5
Standby at 125 C and 1.98 V (uA)            0.0039    0.0025    0.0025    0.0095    at most 1
==========================================  ========  ========  ========  ========  ==================

Standby is read as for lialna, 2 to 3.5 us after the supply ramp, before the leakage has
settled, so the settled standby current is higher than these figures. Power at typical is
10.55 mW against the 12 mW limit. Over the corners the gain moves by 0.44 dB, and with 10
mismatch samples at typical it stays between 15.26 and 15.61 dB. The IIP3 and model
rows are open, because the differential model, two half models joined at vss_cm, comes with
the repaired model and the drawn core. The feed resistor drops 0.30 to 0.48 V over the corners
and crossings, which leaves M2 at least 0.60 V.

The package testbench (benches/diff/package.spice) bonds every pin with its own wire, gives the
pads 150 fF to vss_cm and 50 fF to vss, and makes one input bondwire 20% longer than the other.
With 1 nH of supply wire, 0.25 to 1 nH on vss and 0.25 to 1 nH on vss_cm, with 0.5 or 3 nH of
supply wire, and with vss_cm tied to vss on one wire of 0.5 or 1 nH, at every corner:

=================================================  ========  ======================================
Figure in the package                              tt        Worst
=================================================  ========  ======================================
Sdd11, worst in band (dB)                          -16.7     -15.3 (ss_cold)
Differential-mode mu, least                        1.0002    1.0001 (ff_cold)
Common-mode mu, least from 0.1 GHz                 1.0032    1.0019 (ff_cold, tied on 1 nH)
Common-mode mu, least from 1 GHz                   1.049     1.0185 (ss_hot)
Largest abs(Scc11), 0.1 to 10 GHz                  0.9965    0.9970 (ss_hot)
Gain at 2.44 GHz (dB)                              15.34     14.57 (ss_cold, 3 nH of supply)
Gain change against no ground inductance (dB)      0.09      0.41 (ff_cold, 1 nH on vss_cm)
Sdd21 over Scc21 at 2.44 GHz (dB)                  3.4       0.1 (ff_cold, tied on 1 nH)
=================================================  ========  ======================================

The tt column is at 1 nH of supply wire and 0.25 nH on vss and vss_cm. The halves reject the
common mode by 5.9 to 13.0 dB at tt where a ground pin carries 1 nH of its own, but by only 1.5
to 1.9 dB with the pins tied. A 10 mV common-mode step on both inputs leaves no ringing after
20 ns (at most 0.02% of its peak once a 2 ns moving mean is taken off), but the outputs settle
with the mixers' IF networks over about 20 ns and hold 24 to 50% of the peak after 20 ns,
because the feed resistor passes a low-frequency common mode to the drains. A balanced mixer
rejects it.

Limitations
-----------

- The coils are lumped models of Q 10 at 2.44 GHz outside the core, as the specification sets.
  The kit has three fixed spiral models (sky130_fd_pr__ind_03_90, _05_125 and _05_220), none with
  the specified value and Q, so Lg, Ldeg and Lout are not drawn, and their coupling, substrate
  loss and self-resonance are not simulated.
- The specification's testbenches return every node to an ideal ground. Inductance in the ground
  return adds to Ldeg and moves the match ("Low Noise Amplifier", section "The Issue of Package
  Parasitics"). The package testbench holds mu, S11 and gain with the bondwires given above; other
  packages need their own run. The differential version (section Differential version) holds
  1.5 nH on vss and on vss_cm, each with 0.25 nH on the other ground pin, where it was swept,
  and 1 nH with the two tied, but it is simulated on its schematic and is not drawn yet. 1.5 nH
  on vss beside a shorter vss_cm wire (a down-bond, for example) fails, and its common mode can
  oscillate, as that section says.
- The least mu over 0.1 to 10 GHz is set at 0.1 GHz, where S22 is close to 1, so the stability
  row prints 1.0001 to 1.0002 whatever happens at RF. The least mu over 1 to 10 GHz (1.035 at
  ff_cold, 1.013 in the package) is the more useful figure.
- There is no ESD device at the pad. The 200 fF pad is a plain capacitance in the testbenches,
  and a protection device added at chip level brings capacitance and noise that the match and
  the noise figure do not account for. Lg must then be tuned again.
- The sign-off run labels every row "met on the schematic", because ind_q10 has no layout.
  lna_core and lna_tank are simulated from their extractions in every row.
- The kit's nfet_01v8 model has no gate resistance and the extraction no wire resistance, so the
  sign-off's gain and noise figures are optimistic. With the estimated 1.85 ohm at the gate and
  0.16 ohm at the source, the worst gain is 15.31 dB and the worst NF 2.97 dB (``make
  parasitics``, with the drawn tank).
- The extraction has no diffusion lengths. The schematic with the drawn lengths draws 0.6% less
  current at tt than the extraction (signoff/lialna_lde.toml), and its gain is within 1 dB of the
  extraction's at every corner, with no wiring capacitance.
- The model is fitted at 2.44 GHz and the two tones. It reads 0.07 to 0.09 dB of gain below and
  up to 1 dB of IIP3 above the transistors, and its noise currents are white with correlations
  exact at 2.44 GHz, so it is not meant for frequencies far from the band.
