Device sizing
=============

Input device
------------

M1 is an nfet_01v8 of 96 fingers of 3 um at L 0.15 um (W 288 um). It was sized for 5.0 mA at
typical, which is 17.4 uA/um or 52 uA a finger. Since the bias was enlarged for matching, M1
carries 4.23 mA at typical (section Bias). The cascode M2 has the same finger geometry.

You can reproduce the data behind this choice with the sizing testbench. It needs
``PDK_ROOT`` set in the environment, because the deck loads the kit from
``$PDK_ROOT/sky130A`` (ngspice expands the variable in the ``.lib`` path)::

    cd benches/sizing && SPICE_USERINIT_DIR=. ngspice -b sizing.spice

The testbench holds the drain at 0.65 V and servos the gate at DC to each drain current
density. At every point it reads gm from the operating point and Cgg from the gate admittance
at 2.44 GHz with the drain at AC ground, so fT is gm/(2 pi Cgg). NFmin comes from five
``.noise`` runs at 2.44 GHz. The source resistor is noiseless, and the noise factor at each
source impedance is F = 1 + S_in/(4 k 290 K Rs), where S_in is the input-referred noise
density at the source. Four runs fit the noise parameters, and the fifth, at the fitted
optimum source impedance Zopt, must reproduce NFmin (the ``nfcheck_db`` column). The run
takes about 10 s.

The table below was printed by that command at tt and 27 C, and is rounded here.

===============  =======  =======  =======  ===========  ========  ========  ==========  ===========
Density (uA/um)  ID (mA)  VGS (V)  gm (mS)  gm/ID (1/V)  Cgg (fF)  fT (GHz)  NFmin (dB)  Zopt (ohm)
===============  =======  =======  =======  ===========  ========  ========  ==========  ===========
2.5              0.72     0.685    13.0     18.1         328       6.3       0.44        20.1 + j195
5                1.44     0.725    23.3     16.2         337       11.0      0.34        23.0 + j188
7.5              2.16     0.752    32.1     14.9         342       14.9      0.29        24.6 + j184
10               2.88     0.772    39.8     13.8         346       18.3      0.26        25.6 + j181
12.5             3.60     0.789    46.7     13.0         348       21.3      0.25        26.3 + j178
15               4.32     0.803    52.8     12.2         351       24.0      0.23        26.9 + j177
17.4             5.01     0.816    58.1     11.6         353       26.2      0.22        27.3 + j175
20               5.76     0.829    63.3     11.0         354       28.5      0.21        27.7 + j174
25               7.20     0.850    72.0     10.0         357       32.1      0.20        28.3 + j172
30               8.64     0.870    79.3     9.2          359       35.1      0.19        28.7 + j170
40               11.52    0.905    90.6     7.9          362       39.8      0.18        29.4 + j167
55               15.84    0.950    102.3    6.5          366       44.5      0.16        29.9 + j164
75               21.60    1.006    112.3    5.2          369       48.4      0.15        30.2 + j162
===============  =======  =======  =======  ===========  ========  ========  ==========  ===========

NFmin falls steadily with density and has no minimum in this range, so it does not set the
density. Every row is far below the amplifier's noise figure, which is dominated by the loss
of Lg. Note that the kit's nfet_01v8 model has no gate resistance, so these NFmin values are
optimistic. The gate resistance of the drawn device is 1.85 ohm by estimate, of which the poly
fingers themselves are 0.84 ohm (section Gate and source resistance).

The density is set by current and gm. At 17.4 uA/um the device gives 58 mS and an fT of
26 GHz, more than ten times the carrier, and gm/ID is still above 11 per volt. Going to
25 uA/um would raise fT only to 32 GHz for 44% more current, while 5.0 mA keeps the core at
9 mW inside the power limit of the specification.

The width is set by the input match. Cgg grows only from 1.14 to 1.28 fF/um across the table,
so at a fixed current the input capacitance scales with width. The series resonance of Lg and
Ldeg with the input capacitance and Cdc needs about 0.45 pF once Lg is held at 9 nH or less.
At 288 um, Cgg supplies about 350 fF of that, and a Cex MIM of about 100 fF makes up the
rest. A narrower device would need more Cex, which moves by 11.5% at the cap corners, and a
wider one would drop the density and fT for the same current.

Input match with the bottom plates
----------------------------------

The kit's cap_mim_m3_1 model has no bottom-plate capacitance, but extraction adds about 16 fF of
metal3 to substrate for each 30 um unit. Before the core was drawn, Cdc was turned so that its
bottom plates sit on lg, and the estimated wire load on lg was raised from 30 fF to 130 fF (five
bottom plates, the gate strap and the lead to the coil). The match was then retuned against it
with Lg, Ldeg and Cex. The figures below are at tt from ``signoff sim signoff/lialna.toml BENCH
--corner tt --samples 0`` on the schematic with estimated wire loads.

====================================  ==========  =========  ========  ===========  =========
Circuit                               S11 (dB)    S21 (dB)   NF (dB)   Gain (dB)    Worst S11
====================================  ==========  =========  ========  ===========  =========
Lg 8.3 nH, Ldeg 0.49 nH, Cex 100 fF,  -19.8       10.39      2.05      16.50        -16.1
30 fF on lg
The same with 130 fF on lg            -9.3        9.45       2.39      15.57
Lg 7.5 nH, Ldeg 0.56 nH, Cex 18 fF,   -17.0       10.50      1.97      16.59        -15.9
130 fF on lg
====================================  ==========  =========  ========  ===========  =========

The worst S11 is over ss_cold, ss_hot and ff_cold. The retune traded Cex for the bottom plates.
A larger Ldeg raised the real part of the input impedance, which the shunt capacitance on lg had
pulled down. A grid of Cex (3, 5 and 7 um squares), Lg (7.1 to 8.3 nH) and Ldeg (0.49 to
0.63 nH) showed that Ldeg of 0.63 nH gives a better match (-18.6 dB) but costs 0.7 dB of S21.

Mixer load
----------

The mixer load is the fixture that every gain and noise testbench places on the LNA output, so
that a gain figure always means the same thing. It contains two nfet_01v8 switches (W 10 um in 2
fingers, L 0.15 um) with their drains joined at ``in``. The on switch has its gate at vdd and the
off switch at vss, each through a plain 50 ohm resistor. Each switch source carries a 0.3 pF
cap_mim_m3_1 and a 20 kohm res_high_po to vss, and these resistors also hold ``in`` at 0 V DC
through the on switch.

The table gives the load seen at ``in`` at 2.44 GHz as a parallel R and C, together with the on
resistance of the switch at 0 V across it and the values of one IF resistor and one IF MIM. The
figures were printed by ``benches/blocks/mixer_load.spice`` at the four corners (``make blocks``),
which drives ``in`` from a 0 V DC source with a small AC signal and converts the input
admittance. The load was run and recorded before the tank was sized.

=========  =========  ================  ===============  ==================  ============
Corner     Ron (ohm)  R parallel (ohm)  C parallel (pF)  IF resistor (kohm)  IF MIM (pF)
=========  =========  ================  ===============  ==================  ============
tt         62.9       625               0.298            20.0                0.300
ss_hot     103.0      401               0.277            23.7                0.340
ss_cold    62.6       511               0.325            21.8                0.340
ff_cold    34.9       1133              0.284            16.8                0.263
=========  =========  ================  ===============  ==================  ============

Note that the parallel resistance at typical is about half of the 1.2 kohm assumed in the
architecture (section Blocks and ports). The IF MIM (217 ohm at 2.44 GHz) is in series with the
on resistance, so the parallel resistance falls roughly as 1/Ron. The slow, hot corner, where Ron
is highest, therefore loads the tank most, and you should expect the load to move from 0.40 to
1.13 kohm across the corners. The resistor ratio does not cancel this movement, and in the output
tank it is the largest single term of the gain spread (about 0.6 dB).

Output tank
-----------

The tank is Lout (4 nH, an ind_q10 instance of the top level) in parallel with Rload, Ctank and
the mixer load seen through Cout. Rload is three resistor units in parallel (100 ohm at tt). The
unit is a res_high_po of 5.73 um by 4 um, the same unit that builds Rbias, so the gain follows
Rload/Rbias. A 4 nH coil keeps its own loss (about 620 ohm in parallel) a minority of the drain
conductance. Ctank (0.70 pF) puts the peak at 2.44 GHz at tt with the cascode drain (about
150 fF) and 40 fF of wiring counted. Cout is held at 0.80 pF, because a larger Cout couples more
of the mixer's corner-dependent conductance into the drain.

The table was printed by ``benches/blocks/tank.spice`` (``make blocks``), which feeds an AC
current into the drain of a real cascode device biased at 5.4 mA and reads the transimpedance to
the mixer input. Z_T/R_unit is the figure that matters once gm follows 1/Rbias.

=========  ===================  =========  ============  ============  ==================
Corner     Z_T at 2.44 GHz      Peak       R_unit (ohm)  Z_T/R_unit    DC drop across
           (ohm)                (GHz)                                  Lout (mV)
=========  ===================  =========  ============  ============  ==================
tt         57.7                 2.439      299.3         0.193         31.2
ss_hot     64.2                 2.325      356.1         0.180         31.5
ss_cold    60.4                 2.307      331.5         0.182         31.4
ff_cold    50.5                 2.588      251.1         0.201         30.9
=========  ===================  =========  ============  ============  ==================

Z_T/R_unit moves by 0.96 dB over the corners, and about 0.6 dB of that is the mixer load. The
loaded Q is 1.16 to 1.38, so the MIM corners shift the peak by up to 130 MHz but move the gain at
2.44 GHz by less than 1%.

The drawn tank (layout/tank.py) adds about 50 fF at drain: 46 fF to vss and 36 fF across Cout,
about half of it Magic's met4 over the MIM plates, which the top plate probably shields in
silicon, so the extraction errs on the heavy side. With the core's drain represented by 232 fF
and 1.97 kohm (read from the extracted core at tt), the netlist tank peaked at 2.494 GHz, and the
drawn one peaks at 2.438 GHz with Ctank kept at 17 um. A sweep of Ctank on the drawn tank at tt
(``signoff sim signoff/lialna.toml gain``) gave the table below, so Ctank was not changed.

==========  ==========  =========
Ctank (um)  Peak (GHz)  Gain (dB)
==========  ==========  =========
16.0        2.515       15.931
16.5        2.476       15.934
17.0        2.438       15.923
17.5        2.400       15.897
18.0        2.363       15.853
==========  ==========  =========

The macro's gain curve itself peaks near 2.27 GHz at tt, with the netlist tank or the drawn one,
because the input network sets it and the loaded tank's Q is near 1.3.

Bias
----

The bias is a beta multiplier whose reference side is a cascoded replica of M1 and M2. The
reference is 12 M1 fingers under 12 M2 fingers, drawn as six periods of the stage's finger
pattern, so it carries an eighth of M1's current at M1's current density. The K side has 64
fingers over Rbias and carries a third of the reference current through a 3:1 PMOS mirror,
which gives an effective K of 16 (the ratio of current densities). Rbias is 2 + (1 || 1) units,
about 750 ohm at tt. The mirror is pfet_01v8 at L 1 um, with 72, 24 and 12 fingers of 10 um
for the reference, the diode and the vcas branch. It leaves pgate at 0.39 V at ss_cold and
1.62 V.

M1's drain cannot sit at vbias, because vbias plus the cascode's VGS (0.90 to 0.97 V with body
effect) exceeds 1.62 V at ss. The replica is therefore cascoded like M1, by an M2 replica whose
gate is at vcas, and its drain follows M1's drain at any supply. vcas is VGS of a diode-connected
M2 replica plus its current through Rlevel (16 units). The vcas branch runs at a sixth of the
reference current. Since I times Rbias follows the overdrive of a constant-gm device, M1's drain
(0.35 to 0.60 V over the corners and crossings) tracks its saturation voltage. The start-up's
sense device is one period of M1 and M2 with its cascode at vcas, so it releases the kick only
once the cascoded replica carries current.

The table was printed by ``benches/blocks/bias_vdd.spice`` at tt process (``make blocks``), on
the schematic, which carries the drawn diffusion lengths. It enables the core from power-down at
each supply and reads the operating point from the end of a 5 us transient. M1's current moves
by 4.8 to 6.1% and its gm by 3.3 to 4.2% between 1.62 and 1.98 V.

===========  ===================  ===================  ============  ============
Temperature  M1 current at 1.62   M1 current at 1.98   gm at 1.62    gm at 1.98
             V (mA)               V (mA)               V (mS)        V (mS)
===========  ===================  ===================  ============  ============
-40 C        3.52                 3.73                 51.1          53.3
27 C         4.10                 4.32                 50.6          52.4
125 C        4.95                 5.18                 49.6          51.3
===========  ===================  ===================  ============  ============

Bias matching
~~~~~~~~~~~~~

With the first bias (a reference of 2 M1 fingers and K of 4 in 8 fingers), 100 mismatch samples
at tt gave 3.48 to 7.35 mA of supply current, a sigma of 15%. I times Rbias is only about 80 mV,
so a few millivolts of offset in the pair move the current by twice their share, and the
reference's offset counts twice, once in the pair and once in M1's copy of vbias. A sweep on the
schematic (gain testbench, 30 samples at tt, Rbias a single resistor tuned for about 5.1 mA)
showed how the spread falls with the reference's fingers N and with K.

==========  ======  ==================
N           K       sigma/mean
==========  ======  ==================
2           4       13.6%
4           8       6.6%
6           8       5.6%
8           8       4.9%
6           16      4.8%
8           16      4.2%
==========  ======  ==================

The extraction gives every finger its own mismatch draw, and the kit's nfet mismatch grows for
narrow devices (its delvto carries factors of 0.035 times 7/w and 0.001 times 56/(w l)), so a
3 um finger's draw is about 20% larger than its share of a many-finger device. With equal
branches, N of 8 and K of 16 then gave 6.1% over 30 extracted samples. Running the K side at a
third of the reference current gives the spread of N of 12 for the power of N of 8. A 1 mV gate
offset moves the supply current by 82 mA/V on the reference, 37 mA/V on the K side, 46 mA/V on
M1 and 98 mA/V on the PMOS diode, which predicts 4.2% with a draw for each finger.

The project row supply_spread holds the supply current's sigma over mean at tt to at most 6%
over 30 samples. ``signoff sim signoff/lialna.toml gain --corner tt --samples 30`` on the
extracted core gives 5.12% (4.37 to 5.61 mA), and the same command with 100 samples gives
4.43%. Note that the seeds draw per device in netlist order, so a change of the netlist draws a
new set of 30 samples, whose sigma scatters by about 13% around the true figure.

Crossings
---------

The locked corners pair slow transistors with high passives and fast transistors with low
passives. The crossings pull the other way, and every block's shortest testbench is run there
once before the corners are closed. Slow and cold is the locked ss_cold, and the other three
crossings are corners of ``benches/blocks/blocks.toml``. These runs are not part of CI.

================  =======  ==========  ===========  ===========
Corner            Process  Supply (V)  Temperature  Res and cap
================  =======  ==========  ===========  ===========
ss_cold           ss       1.62        -40 C        high
ff_hot_low        ff       1.62        125 C        low
ss_passives_low   ss       1.8         27 C         low
ff_passives_high  ff       1.8         27 C         high
================  =======  ==========  ===========  ===========

The two passives corners are run a second time at -40 C and 1.62 V, because cold and low supply
leave the bias its least headroom and start-up margin. The bias, gain and start-up figures below
were printed by these commands, one bench at one corner at a time, on the schematic of the
redrawn core, which carries the drawn diffusion lengths but no wiring capacitance, with Lg at
6.9 nH::

    for corner in ss_cold ff_hot_low ss_passives_low ff_passives_high; do
        signoff sim benches/blocks/blocks.toml bias_vdd --corner $corner --samples 0 --schematic
        for bench in gain startup; do
            signoff sim benches/blocks/blocks.toml $bench --corner $corner --samples 0
        done
    done
    for corner in ss_passives_low ff_passives_high; do
        signoff sim benches/blocks/blocks.toml bias_vdd --corner $corner --samples 0 --schematic --at temp=-40
        for bench in gain startup; do
            signoff sim benches/blocks/blocks.toml $bench --corner $corner --samples 0 --at temp=-40 --at vdd=1.62
        done
    done

The tank and mixer load runs (the ``tank`` and ``mixer_load`` benches at the same corners) are
from the first core, before layout. Neither block has changed since.

Note that every call empties ``build/signoff/blocks.sim.BENCH`` first, so copy a run folder
before the next call if you need its log.

The bias deck gives each figure at 1.62 V and at 1.98 V (the ``_1620`` and ``_1980`` names).

=================  ===========  ===========  ===========  =============  =============  =============
Corner             Temperature  M1 current   gm of M1     vbias (V)      vcas (V)       M1 drain (V)
                                (mA)         (mS)
=================  ===========  ===========  ===========  =============  =============  =============
ss_cold            -40 C        3.07, 3.24   45.5, 47.2   0.849, 0.851   1.215, 1.238   0.356, 0.385
ff_hot_low         125 C        6.02, 6.39   57.9, 60.3   0.777, 0.780   1.344, 1.392   0.546, 0.601
ss_passives_low    27 C         4.96, 5.27   54.9, 57.1   0.851, 0.855   1.317, 1.355   0.440, 0.481
ss_passives_low    -40 C        4.26, 4.56   56.6, 59.2   0.873, 0.876   1.261, 1.294   0.375, 0.412
ff_passives_high   27 C         3.57, 3.77   47.2, 49.1   0.767, 0.769   1.187, 1.212   0.420, 0.454
ff_passives_high   -40 C        3.02, 3.22   46.9, 49.1   0.789, 0.791   1.127, 1.151   0.351, 0.381
=================  ===========  ===========  ===========  =============  =============  =============

The tank and the mixer load were run at the corner's own supply and temperature.

=================  ===========  =====  ======  ==========  ==========  ==========  =========
Corner             Z_T at 2.44  Peak   R_unit  Z_T/R_unit  Mixer R     Mixer C     Ron (ohm)
                   GHz (ohm)    (GHz)  (ohm)               par. (ohm)  par. (pF)
=================  ===========  =====  ======  ==========  ==========  ==========  =========
ss_cold            60.4         2.307  331.5   0.182       511         0.325       62.6
ff_hot_low         53.8         2.604  269.6   0.200       574         0.239       106.1
ss_passives_low    51.0         2.569  256.0   0.199       721         0.269       69.6
ff_passives_high   62.3         2.321  340.6   0.183       553         0.330       55.5
=================  ===========  =====  ======  ==========  ==========  ==========  =========

The macro's gain and start-up benches give the rows below. Standby is judged at 125 C and 1.98 V,
the condition of its row in the specification, which ``signoff sim`` adds to each plain startup
run. The -40 C runs replace that condition with their own, so they print the leakage at -40 C
(1.9e-5 and 8.8e-6 uA), and their standby at 125 C and 1.98 V is the one in the 27 C row.
Standby is the startup testbench's mean supply current with en low. It is read 2 to 3.5 us after
the supply ramp, before the leakage has settled, so the settled standby current is higher than
these figures; the same holds for every standby figure in these notes.

=================  ==============  =========  ==============  ============  ===============
Corner             Supply and      Gain (dB)  Supply current  Start-up      Standby at 125
                   temperature                (mA)            (us)          C, 1.98 V (uA)
=================  ==============  =========  ==============  ============  ===============
ss_cold            1.62 V, -40 C   16.19      3.69            0.60          0.0071
ff_hot_low         1.62 V, 125 C   16.11      7.22            0.47          0.0173
ss_passives_low    1.8 V, 27 C     15.50      6.21            0.42          0.0070
ss_passives_low    1.62 V, -40 C   15.32      5.12            0.44
ff_passives_high   1.8 V, 27 C     16.84      4.41            0.69          0.0173
ff_passives_high   1.62 V, -40 C   16.52      3.62            0.72
=================  ==============  =========  ==============  ============  ===============

Every block works at every crossing. The gain is at least 12 dB, start-up takes at most 5 us,
standby stays under 1 uA, and the bias starts in every run, with at least 3.62 mA against the
2 mA floor of the post script. M1's current is lowest (3.02 mA at 1.62 V) at ff_passives_high
and -40 C, below ss_cold's 3.07 mA, because high resistors set a low current. gm of M1
follows 1/Rbias (47 to 49 mS with high resistors, 57 to 60 mS with low ones), and Rload moves
with Rbias, so the gain stays within 15.32 to 16.84 dB. The lowest M1 drain, 0.351 V, is at
ff_passives_high and -40 C, where the current is lowest. In the tank, the MIM corners move the
peak from 2.31 to 2.60 GHz, while Z_T/R_unit stays within 0.182 to 0.200, inside the span of the
locked corners.

Schematic and extracted core
----------------------------

Once the core was drawn, every bench simulates its extraction (Magic, capacitance only), and
the wire-load estimates left the top level. Against the extraction, Lg was retuned from 7.5 to
7.1 nH and Ctank from 0.68 to 0.58 pF (17 um square), since the drawn drain carries about
100 fF and the gate about 70 fF to ground that the estimate did not hold. Before that retune
the extracted core gave 15.91 dB of gain, -15.5 dB of S11 and 2.01 dB of NF at tt.

The schematic column is ``signoff run signoff/lialna.toml`` at the commit before the core was
drawn (schematic with estimated wire loads, Lg 7.5 nH, Ctank 0.68 pF). The extracted column is
the same command on the drawn core with the retuned Lg and Ctank. The worst figure is over tt,
ss_hot, ss_cold and ff_cold, and the corner is named beside it.

====================================  ==============  ===================  ==============  ===================
Row                                   Schematic, tt   Schematic, worst     Extracted, tt   Extracted, worst
====================================  ==============  ===================  ==============  ===================
Gain (dB)                             16.59           16.31 (ss_cold)      16.07           15.75 (ss_cold)
Gain with mismatch, 10 samples (dB)                   15.62                                14.97
Gain spread (dB)                                      0.31                                 0.35
NF (dB)                               1.97            2.65 (ss_hot)        1.95            2.68 (ss_hot)
S11 (dB)                              -17.0           -15.9 (ss_hot)       -16.7           -15.1 (ss_cold)
mu, 0.1 to 10 GHz                     1.0002          1.0001 (ff_cold)     1.0002          1.0001 (ff_cold)
Power (mW)                            9.14                                 9.14
Standby at 125 C, 1.98 V (uA)         0.0087          0.0134 (ff_cold)     0.0033          0.0066 (ff_cold)
Tone gain, whole macro (dB)           16.58           16.29 (ss_cold)      16.06           15.73 (ss_cold)
Start-up (us)                         0.92            1.23 (ss_hot)        0.98            1.30 (ss_hot)
Start-up with mismatch at ss_cold                     1.30                                 1.46
Current after a slow ramp (mA)        5.08            3.80 (ss_cold)       5.08            3.60 (ss_cold)
Settling after an enable pulse (us)   0.93            1.24 (ss_hot)        0.99            1.30 (ss_hot)
====================================  ==============  ===================  ==============  ===================

The extracted core runs 5% less current at ss_cold and 5% more at ff_cold than the schematic,
and the same at tt. Extraction gives each finger as its own device, where the schematic gives
one device of many fingers. With the start-up file that the sign-off command writes, a single
nfet_01v8 of two 3 um fingers carries 4% more current than two one-finger devices at the same
bias (a hand-run deck at ss and -40 C), and the 1:K pair of the beta multiplier, with 2 and 8
fingers, moves with it at the corners. The extracted figures are the ones that count.

Diffusion lengths
-----------------

Magic's extraction writes no sa, sb or sd, so every extracted finger runs at the model's
reference stress. The kit's nfet_01v8 takes the length of diffusion on each side of a finger
into mobility and threshold, and its effect is large. At VGS 0.8 V and VDS 0.4 V a 3 um finger
carries 24.0 uA with 0.33 um of diffusion on each side and 43.8 uA with 20 um. Devices that
must match therefore need the same diffusion around them, and the schematic carries the drawn
lengths so that a configuration of its own, signoff/lialna_lde.toml, can simulate them. It runs
the gain, startup and whole benches on the schematic of lna_core, which has the diffusion lengths
but no wiring capacitance, and holds power, gain, start-up and the supply current at tt (within
5% of the extracted core's 5.08 mA).

The layout scripts record every finger's distance to the two ends of its diffusion, and
``$PYTHON_EXE layout/diffusion.py`` turns them into each device's sa, sb and sd. The kit's
BSIM4 model uses only the sum of 1/(sa + L/2) and 1/(sb + L/2), averaged over a device's
fingers as if they stood in one row at a pitch of sd + L. The script keeps sd at the drawn
island (0.33 um) and solves one sa = sb that gives the drawn average, which also holds for M1
and M2, whose fingers interleave. Where a device's fingers stand closer to the diffusion ends
than one row of its finger count can reach, there is no such sa, and the script fails. The
first mirror was such a case, because xpref held both ends of each row. A device of 96 fingers
written this way carries 3.936 mA where its 96 fingers, each with its own drawn sa and sb, carry
3.943 mA (a hand-run deck at tt).

In the first drawing the replica and the K fingers sat in islands of 1.3 to 2.3 um, while M1's
fingers sat in 23 um rows, and the PMOS rows had no dummies at their ends. The bias now draws
every NMOS finger in rows of 20.5 to 22.4 um with four dummy gates at each end, the replica as
six periods of the stage's finger pattern, and the PMOS rows with two dummy fingers at each end.
The replica's mean 1/s is 0.33 per um, against 0.46 for M1, whose row ends have no dummies.

=========================================  ==========  ==========  ==========  ==========
Supply current (mA)                        tt          ss_hot      ss_cold     ff_cold
=========================================  ==========  ==========  ==========  ==========
First drawing, extracted                   5.08        5.00        3.60        5.50
First drawing, drawn lengths               8.65                                9.87
Redrawn core, extracted                    5.105       5.077       3.697       5.467
Redrawn core, lialna_lde.toml              5.076       5.067       3.690       5.403
Redrawn core, drawn lengths finger by      5.083                   3.675       5.447
finger
=========================================  ==========  ==========  ==========  ==========

The extracted rows come from ``signoff sim signoff/lialna.toml gain --corner CORNER --samples
0``, and the lialna_lde.toml row from the same command on that configuration. The "drawn
lengths" rows were run on a copy of the schematic in which every device was replaced by one
instance per drawn finger with its own sa and sb, since the single-device form cannot reach
the first mirror's values. With the drawn lengths the first drawing would have drawn 15.6 mW at
tt against the specification's 12 mW. The redrawn core draws 9.14 mW in lialna_lde.toml.

Gate and source resistance
--------------------------

The extraction carries capacitance alone, and the kit's nfet_01v8 has rgatemod 0, so no run of
the sign-off sees M1's gate resistance or the resistance of its source route. Both are estimated
from the drawing with the kit's own figures, from the extract section of the Magic tech file
(typical style): poly 48.2 ohm/sq, li1 12.8 ohm/sq, met1 and met2 0.125 ohm/sq, met3 and met4
0.047 ohm/sq, p-tap diffusion 197 ohm/sq, a poly licon 152 ohm, an n-diffusion licon 185 ohm, a
p-tap licon 585 ohm, an mcon 9.3 ohm, a via 4.5 ohm and a via2 or via3 3.41 ohm.

Gate, first drawing (6.6 ohm). Each finger is 20 squares of poly (964 ohm), which contacted at
both ends acts as R/12, 80.3 ohm. A finger end had 0.17 um of finger poly before its head
(54.6 ohm), 14.3 ohm of head poly, one licon and one mcon, 230 ohm in all, so a finger came to
195 ohm and 96 fingers to 2.04 ohm. The eight met1 bars, each fed from one end and carrying an
eighth of the current, added 0.41 ohm. All of them hung from one 0.6 um met1 jumper, 3.3 ohm
when each segment is weighted by the square of its current. The strap, the riser and the Cdc
plates added 0.85 ohm.

Gate, redrawn (1.85 ohm). Each M1 finger pair shares a 0.63 um poly head over its deg island,
with three rows of two licons, so every finger end has three contacts. A finger end is a
0.5-square stub (24.1 ohm) and half of its pair head (44.8 ohm for the head's three licon rows,
their poly and li1, and its mcons), so 113.7 ohm, and a finger comes to 136 to 137 ohm (115 ohm
for the eight row-end fingers with heads of their own). All 96 in parallel give 1.40 ohm. The
five met1 bars are shared by adjacent rows, the vcas bars sit next to the diffusion, and the
gate bars 0.4 um beyond them, which adds 0.31 ohm. A 1.5 um met1 to met4 spine fed at its middle
from the nearest Cdc unit adds 0.035 ohm, and Cdc's plates 0.11 ohm. The bars are fed from their
left ends alone, because a feed at the right ends would cross the drain straps and add about
1 fF of drain-to-gate coupling, which costs more than the resistance saves (below).

Source, first drawing (1.66 ohm of route, 2.13 ohm with the island licons). Each of the 52 deg
islands (44 serve two fingers, 8 one) reaches its strap through 8 mcons, its met1 strip and 3
vias, 2.83 ohm, or 0.057 ohm weighted by the squares of their current shares. Each row's 1.05 um
met2 strap added 1.11 ohm, 0.28 ohm for four rows, and the 4 um met2 bus 1.33 ohm. The islands'
licons, 8 at 185 ohm each, add 0.46 ohm weighted.

Source, redrawn (0.16 ohm of route). The strips and vias are unchanged (0.057 ohm). Each strap
is met2, met3 and met4 stacked (0.0214 ohm/um), 0.246 ohm a row with its lead across the drain
bus in 3.8 um met4, 0.061 ohm for four rows, and the 6 um met2 to met4 spine down to the deg pin
adds 0.042 ohm. The series inductance of the route falls from about 40 pH to about 10 pH. The
islands' licons are left out of the 0.16 ohm, because the kit model already gives every finger
a source resistance of rsh times nrs, (89.1/3 + 443.5) times 0.14/3 = 22 ohm, 0.23 ohm over the
96 fingers, which is half of the licons' 0.46 ohm. Counting the other half gives 0.39 ohm, and
counting every licon 0.62 ohm.

The extraction stays capacitance only. The estimates are checked by a run outside CI in which
benches/parasitics/series.py wraps the extracted core with 1.85 ohm at lg and 0.16 ohm at deg,
and benches/parasitics/parasitics.toml runs the gain, noise and sparam benches on it::

    make parasitics

The columns without resistance are ``signoff sim signoff/lialna.toml BENCH --corner CORNER
--samples 0`` on the same core. The first drawing's row used the same method with its own
estimates (6.60 and 1.66 ohm) on its extraction, with Lg at 7.1 nH. These rows were run with
the tank's netlist. The two rows marked "drawn tank" were run again once the tank was drawn:
without resistance they are the sign-off run's figures, and with it ``make parasitics``.

==================================  ==========  ==========  ==========  ==========
Run                                 tt          ss_hot      ss_cold     ff_cold
==================================  ==========  ==========  ==========  ==========
Gain (dB), no resistance            15.86       15.89       15.57       15.67
Gain (dB), 1.85 and 0.16 ohm        15.62       15.65       15.33       15.43
Gain (dB), 1.85 and 0.62 ohm        15.45       15.50       15.16       15.25
Gain (dB), drawn tank, none         15.92       15.87       15.54       15.81
Gain (dB), drawn tank, 1.85 and     15.69       15.63       15.31       15.57
0.16 ohm
Gain (dB), first drawing, 6.60      14.90       14.96       14.57       14.69
and 1.66 ohm
NF (dB), no resistance              2.02        2.78        1.74        1.50
NF (dB), 1.85 and 0.16 ohm          2.17        2.96        1.87        1.62
NF (dB), 1.85 and 0.62 ohm          2.20        3.01        1.90        1.65
NF (dB), drawn tank, none           2.02        2.78        1.74        1.50
NF (dB), drawn tank, 1.85 and 0.16  2.17        2.97        1.87        1.62
ohm
NF (dB), first drawing, 6.60 and    2.54        3.39        2.20        1.94
1.66 ohm
S11 (dB), no resistance             -14.0       -13.0       -13.0       -14.9
S11 (dB), 1.85 and 0.16 ohm         -15.0       -13.9       -13.9       -15.8
S11 (dB), drawn tank, none          -14.1       -13.0       -13.0       -15.0
S11 (dB), drawn tank, 1.85 and      -15.0       -13.9       -13.9       -15.8
0.16 ohm
==================================  ==========  ==========  ==========  ==========

Note that the resistances raise the real part of the input impedance, so S11 improves while
gain and noise figure pay. Measured on the extracted core at tt with Lg retuned, 1 ohm more at lg
costs 0.10 dB of gain and 0.08 dB of NF, 10 fF more from gate to ground 0.07 dB and 0.02 dB, and
15 fF more on lg 0.11 dB and 0.03 dB. This set the gate bars' spacing.

Coupling and substrate
----------------------

In the first drawing the ends of M1's drain strips faced its gate bars, 5.6 fF from drain to gate
that bypassed the cascode. The vcas bars now sit next to the diffusion, so the drain strips face
an AC ground, and the extraction gives 1.93 fF from drain to gate.

Cdc's bottom plates (a 5,059 um2 met3 sheet on lg) sat over substrate 37 to 86 um from the
nearest tap, so the extraction's lossless 76 fF to vss really returned through an unknown
substrate resistance. A tap sheet under every bottom plate, contacted around its edge and ringed
by taps, now gives that capacitance a defined return of about 15 ohm in series (10 ohm of sheet,
licons and ring, 4.5 ohm of rail), which costs about 0.04 dB of NF at tt in a hand-added run. Tap
diffusion is the cheapest layer under met3 that grounds the plates: in Magic's area capacitances
the sheet puts 71.8 fF under the plates against 62.6 fF for bare substrate, 81.2 fF for poly,
175 fF for met1 and 436 fF for met2. The tap ring around M1 and M2 is closed, and both the ring
and the shield reach the stage's vss pin on a rail of their own.

=========================================  ============  ============
Extracted capacitance (fF)                 First         Redrawn
=========================================  ============  ============
drain to gate                              5.6           1.9
lg to vss                                  76.1          91.3
gate, total without lg                     90.0          94.9
drain, total                               99.2          107.9
deg, total                                 102.6         128.8
=========================================  ============  ============

Package
-------

The specification's testbenches return every node to an ideal ground. The package testbench
(benches/package.spice) gives every supply and ground pin of the macro its own bondwire to the
board: 0.5, 1 or 2 nH on vdd and 0.25 nH on each ground pin. The S-parameter copy of the macro in
the deck takes wires of 0.15 ohm a nH, a 25 um gold wire near 1 GHz, and the gain copy wires of
Q 10 at 2.44 GHz, which is the pessimistic side of each figure. The pad capacitance, the mixer
load and port 2 return to the chip's ground, and each port is read across its own terminals:
port 1 against the board's ground, port 2 and the mixer input against the chip's. Read against
the chip's ground, port 1 would be off by the ground wire's drop, about 0.075 in the reflection
of a 50 ohm load at the pad.

With one shared ground pin and the 20 pF bypass undamped, mu fell to -0.95 near 1 GHz at every
corner and supply wire, and abs(S11) reached 1.1 to 1.9. The core's ground reaches the board
through the ground wire in parallel with the bypass and the supply wire, and that path resonates
at 1/(2 pi sqrt((Ls + Lg) C)), about 1.0 GHz for 1 nH. Ldeg now returns through a ground pin of
its own, vss_deg, and the bypass is one 5 pF MIM straight across the supply and seven behind
7.6 ohm (fourteen res_high_po units of 5.73 by 0.6 um in parallel). Against the total 40 pF the
wires give sqrt(L/C) of 4.3 to 7.9 ohm, which 7.6 ohm damps to a Q near 1, and anything from 5.5
to 10 ohm held, so the resistor corners are covered. For the same area a small undamped part
damps better than a large one.

==========================================  ==================  ==================
Candidate, on the first extracted core       Result              Note
==========================================  ==================  ==================
vss_deg alone                               mu -0.90 at tt      gain 13.8 to 14.1 dB
Shared ground, 20 pF plus 20 pF behind 7    mu -0.65 at 1 nH
ohm
vss_deg, 20 pF plus 40 pF behind 7 ohm      holds at 0.25 nH    0.997 at 0.35 nH
vss_deg, 10 pF plus 40 pF behind 7 ohm      holds at 0.35 nH    10 units
vss_deg, 5 pF plus 35 pF behind 7 ohm       holds at 0.35 nH    8 units, chosen
The chosen bypass without vss_deg           holds at 0.25 nH    fails at 0.3 nH
Bypass or tank returned to vss_deg          mu -0.58 to -0.98
==========================================  ==================  ==================

The figures of the redrawn core below come from ``signoff sim signoff/lialna.toml package
--corner tt,ss_hot,ss_cold,ff_cold --samples 0 --at lsupply=0.5n,1n,2n``. The least mu over 0.1
to 10 GHz sits at 0.1 GHz, where abs(S22) is close to 1, so the bench also prints the least mu
from 1 to 10 GHz.

============  ===================  ===================  ==================  ==================
Supply wire   mu, 0.1 to 10 GHz    mu, 1 to 10 GHz      S11 (dB), worst     Gain (dB), worst
              (worst)              (worst)
============  ===================  ===================  ==================  ==================
0.5 nH        1.0001 (ff_cold)     1.012 (ff_cold)      -10.6 (ff_cold)     13.17 (ss_cold)
1 nH          1.0001 (ff_cold)     1.035 (ff_cold)      -10.8 (ff_cold)     13.10 (ss_cold)
2 nH          1.0001 (ff_cold)     1.049 (ff_cold)      -11.0 (ff_cold)     13.13 (ss_cold)
============  ===================  ===================  ==================  ==================

At tt with 1 nH the package bench reads mu 1.0002, S11 -11.1 dB and 13.77 dB of gain. The wire on
vss_deg adds to Ldeg and costs about 1.2 dB of gain against a shared ground. On the first core
the damped bypass and vss_deg still held with 0.35 nH on each ground pin, and mu fell to 0.988 at
0.5 nH with 0.5 nH of supply wire at ff_cold, so the limit lies between those inductances.

Retune of the redrawn core
--------------------------

The shield, the gate spine and the lower M1 current moved the match. At Lg 7.1 nH the merged
core gave S11 -13.8 dB at tt. A sweep of Lg and Ldeg at tt (sparam, gain and noise benches)
gave the table below, and Lg went to 6.9 nH with Ldeg kept at 0.56 nH. A larger Ldeg improves
the match but costs 0.2 dB of gain for each 0.04 nH. Ctank moves the gain by less than 0.03 dB
between 16.1 and 17 um squares, so it stays at 17 um.

=========  ==========  =========  ==========  ========
Ldeg (nH)  Lg (nH)     S11 (dB)   Gain (dB)   NF (dB)
=========  ==========  =========  ==========  ========
0.52       6.9         -13.3      16.04       2.01
0.56       6.7         -13.5      15.88       1.99
0.56       6.9         -14.0      15.86       2.02
0.56       7.1         -13.8      15.82       2.04
0.60       6.9         -14.7      15.68       2.03
0.64       6.9         -15.2      15.51       2.04
=========  ==========  =========  ==========  ========

Differential version
--------------------

lialna_diff holds two half stages on one lna_bias. By symmetry, its differential-mode figures
equal those of one half driven from 50 ohm with the common node at AC ground, so the half was
sized on the half testbench (``benches/sizing/half.spice``, ``make half``), which then drove
the p half alone. Since the tanks hang from the core's feed resistor (section Common mode in a
package), the testbench drives both halves in antiphase, because the signal current of a half
driven alone would flow through that resistor. At tt it gives the gain, noise figure, Sdd11 and Sdd21
of the differential decks to within 0.001 dB and the same mu (``signoff sim
signoff/lialna_diff.toml BENCH --corner tt --samples 0`` for gain, noise and sparam). Every
figure below is on the schematic, which carries junction areas, the planned diffusion lengths
and the estimated wire loads.

Half stage
~~~~~~~~~~

The bias is lialna's, unchanged. Its replica is 12 fingers of M1's pattern, so a half of N
fingers at M1's density carries about N/12 of the 0.525 mA reference, and the bias itself
draws about 0.9 mA. The finger count sets the pair's power. The table gives the half at Rfeed
30 kohm and Ldeg 0.5 nH, with Lg at its best value in 0.5 nH steps, at tt.

=======  =======  =============  ==========  =========  ========  ========
Fingers  Lg (nH)  Current (mA)   Power (mW)  Gain (dB)  S11 (dB)  NF (dB)
=======  =======  =============  ==========  =========  ========  ========
48       12.5     5.20           9.35        15.33      -16.2     2.44
56       11       5.93           10.68       15.73      -15.6     2.28
64       10       6.66           11.99       15.98      -15.3     2.19
=======  =======  =============  ==========  =========  ========  ========

The two tables of this section were run on the single-half testbench before the feed resistor
and the input shield were added. 64 fingers (2.8 mA a half) would leave the pair 0.01 mW under
the 12 mW limit, so the half has 56 fingers, which keeps the pair under the 11 mW budget. A half
now carries 2.33 mA at tt (2.36 mA before the feed resistor). The halves' input
capacitance is about 200 fF of Cgg, so Lg is 11.1 nH, 1.6 times lialna's. lialna's
gate-source padding does not carry over: with 4 Cdc units at Ldeg 0.56 nH, each step of Cex
lowers the best Lg but costs more in effective fT than the shorter coil saves.

==================  ========  =========  ========  ========
Option              Lg (nH)   Gain (dB)  S11 (dB)  NF (dB)
==================  ========  =========  ========  ========
4 Cdc, no Cex       11        15.47      -16.7     2.36
4 Cdc, Cex 18 fF    10.5      15.17      -16.5     2.37
4 Cdc, Cex 50 fF    10        14.66      -15.9     2.43
4 Cdc, Cex 98 fF    9         14.02      -14.4     2.49
3 Cdc, no Cex       11.5      15.56      -17.2     2.38
5 Cdc, no Cex       10.5      15.38      -15.5     2.34
==================  ========  =========  ========  ========

Three Cdc units need 0.5 nH more of Lg, and five add a bottom plate on lg for 0.02 dB of noise
figure, so the half has four. Rfeed is 30 kohm, which gives 0.06 dB less noise figure and
0.04 dB more gain than 15 kohm and doubles the start-up time to about 1 us. Ldeg stays at
0.56 nH, which gives 1.1 dB more S11 margin than 0.5 nH for 0.2 dB of gain. The gain peaks for
Lout between 4.8 and 4.9 nH (15.47 dB, against 15.27 dB at 4.0 nH), and Lout is 4.8 nH, since
each half's drain is smaller than lialna's.

The figures of the chosen half, from ``make half`` at the four corners, are below. The
testbench has ideal grounds, the pair's power is at the corner's own supply, and the feed drop
is v(vdd) - v(feed).

=========  ==========  =========  ========  ========  ======  ============  =========  ==========
Corner     Power (mW)  Gain (dB)  S11 (dB)  NF (dB)   mu      M1 drain (V)  Feed drop  M2 Vds (V)
                                                                            (V)
=========  ==========  =========  ========  ========  ======  ============  =========  ==========
tt         10.54       15.46      -16.8     2.32      1.0002  0.429         0.375      0.979
ss_hot     9.45        15.32      -15.5     3.10      1.0002  0.488         0.445      0.671
ss_cold    6.92        15.02      -15.8     1.98      1.0002  0.344         0.303      0.961
ff_cold    12.37       15.45      -18.1     1.77      1.0001  0.393         0.335      1.234
=========  ==========  =========  ========  ========  ======  ============  =========  ==========

With 10 mismatch samples at tt (``signoff sim benches/blocks/diff.toml half --corner tt
--samples 10``), the half testbench gave 15.25 to 15.61 dB of gain, 2.30 to 2.35 dB of noise
figure, -17.0 to -16.4 dB of S11 and a supply current of 5.58 to 6.05 mA (2.6% sigma over
mean). The feed drop ranged from 0.355 to 0.388 V and M2's Vds from 0.960 to 1.001 V.

Finger plan and wire loads
~~~~~~~~~~~~~~~~~~~~~~~~~~

Plain interleaving of the halves' fingers would join deg_p and deg_n on shared source
diffusions. The core is planned instead in four rows of 57 gates, each holding seven periods of
one half's M1 and M2 pattern, one poly gate tied to vss, and seven periods of the other half.
The rows run p|n, n|p, n|p and p|n, so both halves share one centroid, deg_p and deg_n never
share an island, and every finger keeps a whole row's diffusion. The grounded gates are xiso in
lna_core_diff. ``make diff-plan`` (layout/diff_plan.py) prints the model-equivalent sa and sb
of each device from the planned rows, as layout/diffusion.py does for the drawn core.

==============  ====  ===========  ===========  ========
Device          nf    Mean 1/s     sa = sb      sd
                      (1/um)       (um)         (um)
==============  ====  ===========  ===========  ========
M1 of a half    56    0.4061       0.228        0.33
M2 of a half    56    0.3205       0.508        0.33
xiso            4     0.1445       13.071       0.33
==============  ====  ===========  ===========  ========

A netlist with one device a planned finger drew 5.9218 mA at tt against 5.9151 mA for the
single-device form (-0.11%). At ss_cold, ff_cold and ss_hot the two forms differ by +5.7%,
-5.0% and +3.8%, and one-finger devices that all carry the equivalent sa match the per-finger
netlist within 0.2%, so that gap comes from the kit model's dependence on the finger count, the
same gap that the single-ended extraction showed. The extracted differential core should run
about 5% less current at ss_cold and 5% more at ff_cold than its schematic. The rows with
opposite order (rows 0 and 1, rows 2 and 3) cannot share a gate bar between them, and gate_p and
gate_n each need a feed on both sides of the array. If that routing is too costly, four p|n
rows keep every sa and sb and give up the shared centroid.

The wire loads (ip/lna_core_diff_wires.spice) are read from lna_core's extraction
(``signoff extract signoff/lna_core.toml lna_core``). The capacitances of gate, deg, mid and
drain are scaled by 56/96 for a half. vbias, vcas and vdd keep the single-ended values once,
because one bias and one bypass serve both halves. Without the wire loads, the first cut read
15.66 dB of gain and -5.4 dB of S11 at tt, and with them 15.33 dB and -13.3 dB. lg first kept
14.4 fF for each Cdc bottom plate over its tap shield and a 19.5 fF lead, 77 fF a half to vss.
Since the common-mode fix, the Cdc units are cap_mim_m3_2 and the lg lead runs in met4, both
over an li1 sheet on cm. From the Magic tech file's met4-over-li1 values (11.67 aF/um2 and
39.71 aF/um of edge) each 30 um plate loads lg with 15.7 fF and the lead with 13 fF, 76 fF a
half to cm, and the sheet's 4,400 um2 put 185 fF from cm to vss. The same plates in met3 over
li1 (20.79 aF/um2) would load lg with 135 fF. With that load the best retune found gave
-12.3 dB of S11 and 14.95 dB of gain at tt (Lg 9.5 nH, Ldeg 0.56 nH), or -13.1 dB and
14.67 dB with Ldeg at 0.65 nH, against -16.8 dB and 15.46 dB with the upper MIM at the old
Lg of 11.1 nH.

Common mode in a package
~~~~~~~~~~~~~~~~~~~~~~~~

The package testbench of the differential version (benches/diff/package.spice) bonds every
supply and ground pin to the board. Its rows run three groups of cases at every corner: 1 nH of
supply wire with 0.25, 0.5 or 1 nH on vss and 0.25 or 1 nH on vss_cm (the ground cases),
0.5 or 3 nH of supply wire with the same vss wires and 1 nH on vss_cm (the supply cases), and
vss_cm tied to vss on the die with 0.5 or 1 nH on the one wire and 0.5, 1 or 3 nH of supply
wire (the tied cases). One input bondwire is 1.2 nH against 1.0 nH, because in a symmetric
netlist no common mode reaches the difference. Each input pad has 150 fF to vss_cm (its shield)
and 50 fF to vss (its ESD device). The S-parameter copy takes wires of 0.15 ohm a nH, the gain
copies wires of Q 10. The differential mode was stable at every case from the start. The
common mode, which a pseudo-differential pair does not reject, was not.

First fix: the bypasses
^^^^^^^^^^^^^^^^^^^^^^^

The first fix was made on the testbench of that time, which bonded vdd with 0.5, 1 or 2 nH,
vss_cm with 0, 0.25 or 1 nH and vss with one or two pads of 0.25 nH, returned the pads to vss
and made one input bondwire 1.1 nH long. The table gives the least common-mode mu over lsupply
0.5, 1 and 2 nH at tt (and at ff_cold where named), from ``signoff sim
signoff/lialna_diff.toml package`` on copies of the core with one vss wire of 0.25 nH, or with
an uncoupled vss wire of the inductance named.

==  =============================================  =====================  ===============  ===============
#   Candidate                                      lground 0              lground 0.25 nH  lground 1 nH
==  =============================================  =====================  ===============  ===============
1   As lialna (bias bypass to vss, 5 pF undamped)  -0.68 (0.9 GHz)        0.58 (1.4 GHz)   1.0002
2   Whole supply bypass behind 7.6 ohm             -0.06 (1.4 GHz)        0.95             1.0002
3   2, bias bypass to the common node              0.82                   1.0002           -1.26 (4.8 GHz)
4   2, pads on the board's ground (diagnostic)     1.0002                 1.0002           not run
5   2, bias bypass to vdd                          0.986 (1.1 GHz)        1.0002           1.0002
6   5 with 15 ohm of damping                       0.992 (0.983 ff_cold)  1.0002           1.0002
7   1, vss on 0.125 nH                             1.0002                 1.0002           1.0002
8   1, vss on 0.18 nH                              0.54 (0.37 ff_cold)    0.992 (ff_cold)  1.0002
9   6, vss on 0.18 nH                              1.0002                 1.0002           1.0002
10  6, supply bypass to the common node (chosen)   1.0002                 1.0002           1.0002
11  10, vss on 0.275 nH                            0.981 (ff_cold)        not run          not run
==  =============================================  =====================  ===============  ===============

Both halves' tank, bypass, bias and pad currents return through vss, so its wire carries twice
lialna's common-mode current. The bounce on vss reached the cascode gates through the vcas
bypass and the inputs through the pads' capacitance. With the cascode gates bypassed to vdd,
where the tanks hang, their gate and drain move together and the loop loses most of its gain.
The supply bypass then returns to cm, the sources' own node, so that the common mode's supply
current closes on the die and no longer crosses the vss wire. Nothing of this reaches the
differential mode, for which vdd, vbias, vcas and cm are virtual grounds: the differential gain
stayed at 15.576 dB through every candidate. No undamped bypass is needed where the tanks'
signal currents cancel, so the whole 40 pF sits behind 15 ohm (seven 107 ohm units).

A review of the first fix (candidate 9, which rested on two vss pads) showed that it held only
up to about 0.24 nH on vss. The package rows then ran with one vss pad of 0.25 nH and with
two, whose wires were held coupled by 0.5 (0.19 nH together). Over those 72 cases the least mu
of both modes from 0.1 GHz was 1.0001, and from 1 GHz the common mode's was 1.0013 with one pad and
1.023 with two (ff_cold, no wire on vss_cm, 0.5 nH of supply). The edge lay between 0.25 and
0.275 nH on vss.

Second fix: ordinary ground wires
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

An ordinary pair of 1 nH vss wires (0.5 nH) was already past that edge. The trials below ran
at tt with 1 nH of supply wire, 0.25 nH on vss_cm and low-loss wires, on copies of the
schematic in the present testbench (``signoff sim signoff/lialna_diff.toml package``). Each row
names the candidate that it starts from. The feed resistor sits between vdd and the
node from which both Lout coils and both tanks hang, and its trial values are ideal resistors.

==  ==========================================  ================  ================  ================  ================
#   Candidate                                   vss 0.5 nH        vss 1 nH          tied, 0.5 nH      tied, 1 nH
==  ==========================================  ================  ================  ================  ================
1   First fix, pads and lg loads on vss         -0.19 (1.72 GHz)  -0.84 (1.68 GHz)  0.78 (1.55 GHz)   -0.44 (1.58 GHz)
2   1, pads on vss_cm                           1.0002            -0.26 (1.60 GHz)  0.78              -0.44
3   2, lg and gate loads on cm                  1.0002            1.0002            0.78              -0.44
4   3, 20 ohm feed                              1.0012            1.0012            1.0011            -0.06 (1.40 GHz)
5   3, 40 ohm feed                              1.0020            1.0021            1.0019            1.0017, 0.41 at ff_cold
6   3, 60 ohm feed, gate loads back on vss      not run           1.0028            1.0020 ff_cold    1.0018 ff_cold
7   6, lg loads also on vss                     not run           0.97 (2.21 GHz)   not run           not run
8   6, 100 of the pads' 200 fF on vss           not run           1.0027 (note)     not run           not run
9   6 with a 10 ohm tail under cm, no feed      not run           1.0002            not run           0.04 (1.58 GHz)
10  Fix, Lout to vdd, tanks on the feed         not run           not run           not run           -0.58 (1.58 GHz)
11  Fix, Lout on the feed, Rload to vdd         not run           not run           not run           0.96 ff_cold
==  ==========================================  ================  ================  ================  ================

Figures are the least common-mode mu from 0.1 GHz, with the frequency where it is below 1.
Candidate 8 held with 1 nH of supply wire but fell to 0.985 near 5.3 GHz with 0.5 nH, and
candidate 11 fell to 0.96 near 1.33 GHz at ff_cold. The fix is the 80 ohm feed of the kit's
resistors with the loads of candidate 6. The
vss wire carries the outputs' common-mode return (Ctank, Cout and the mixers close on vss) and
also the input network's parasitics, so its bounce drives the inputs in phase with the outputs.
Moving the pads' capacitance and the lg loads (the Cdc plates and the lead) to vss_cm breaks that
path (candidates 2 and 3), while the gate's poly loads may stay on vss (6 against 7). At least
150 of the pads' 200 fF must return to vss_cm (8). With vss_cm tied to vss the same wire is both
returns, and only a common-mode loss holds it. A resistor in the tanks' shared feed gives one
that the differential mode does not see, because the halves' signal currents cancel there. An
ideal 50 ohm left mu at 0.98 near 1.45 GHz at ff_cold with 0.5 nH of supply wire, 60 ohm held
it (1.051 from 1 GHz), and the feed is 80 ohm at tt of the kit's res_high_po (eight strings of
two Rbias units), so that the units' low corner and -40 C still leave about 68 ohm. A tail
resistor under cm (9) raised the rejection by up to 2 dB where vss_cm has its own wire but did
not hold the tied case, and its drop, which the replica would have to copy, cut the supply
current from 5.9 to 4.0 mA. The feed must carry the coils: with Lout on vdd the loop is
undamped (10 and 11).

Everything that the fix moves lives in lna_core_diff, so the next drawing carries it: the feed
resistor (port feed, from which the top level hangs both coils and tanks), the li1 sheet on cm
under the Cdc plates and the lg leads, with the vss tap ring outside it, and the Cdc units as
cap_mim_m3_2 (section Finger plan and wire loads). The pads are not part of the macro. Their
shield on vss_cm and an ESD device of at most 50 fF to vss are a requirement on the integrator,
which the pin table states.

The figures of the fix, on the schematic, are below. Those of the first fix come from the same
testbench and cases on the core before the change, with each pad's 200 fF on vss (``signoff
sim signoff/lialna_diff.toml package`` at the four corners, on a copy of the earlier commit),
and those of the fix from ``signoff run signoff/lialna_diff.toml``. The worst values are over
the four corners, with the corner named.

=================================  ========================  ========================  ===================  ===================
Case                               Common-mode mu, first     Common-mode mu, fix       abs(Scc11), fix      Rejection, fix
                                   fix, tt (worst)           tt (worst)                tt (worst)           tt (least, dB)
=================================  ========================  ========================  ===================  ===================
vss 0.25, vss_cm 0.25 nH           1.0002 (1.0001 ff_cold)   1.0032 (1.0022 ff_cold)   0.9965 (0.9969)      3.40 (2.60)
vss 0.5, vss_cm 0.25 nH            -0.19 (-0.19 tt)          1.0032 (1.0022 ff_cold)   0.9965 (0.9969)      3.54 (2.66)
vss 1, vss_cm 0.25 nH              -0.84 (-0.85 ff_cold)     1.0032 (1.0022 ff_cold)   0.9965 (0.9969)      6.62 (5.70)
vss 0.25, vss_cm 1 nH              1.0002 (1.0001 ff_cold)   1.0033 (1.0023 ff_cold)   0.9959 (0.9964)      7.05 (6.37)
vss 0.5, vss_cm 1 nH               0.48 (0.42 ss_hot)        1.0033 (1.0023 ff_cold)   0.9959 (0.9964)      7.83 (7.10)
vss 1, vss_cm 1 nH                 -0.73 (-0.76 ff_cold)     1.0033 (1.0023 ff_cold)   0.9959 (0.9964)      11.89 (10.84)
supply 0.5, vss 0.25 nH            1.0002 (1.0001 ff_cold)   1.0033 (1.0023 ff_cold)   0.9958 (0.9964)      5.93 (4.99)
supply 0.5, vss 0.5 nH             -0.04 (-0.09 ff_cold)     1.0033 (1.0023 ff_cold)   0.9958 (0.9964)      6.36 (5.39)
supply 0.5, vss 1 nH               -0.71 (-0.75 ff_cold)     1.0033 (1.0023 ff_cold)   0.9958 (0.9964)      10.20 (9.08)
supply 3, vss 0.25 nH              1.0002 (1.0002 ff_cold)   1.0033 (1.0023 ff_cold)   0.9961 (0.9966)      9.30 (8.80)
supply 3, vss 0.5 nH               1.0002 (1.0002 ff_cold)   1.0033 (1.0023 ff_cold)   0.9961 (0.9966)      10.15 (9.57)
supply 3, vss 1 nH                 -0.58 (-0.58 ff_cold)     1.0033 (1.0023 ff_cold)   0.9961 (0.9966)      13.02 (12.24)
tied 0.5, supply 0.5 nH            0.21 (0.14 ss_hot)        1.0030 (1.0021 ff_cold)   0.9962 (0.9967)      1.46 (0.23)
tied 1, supply 0.5 nH              -0.47 (-0.51 ff_cold)     1.0028 (1.0019 ff_cold)   0.9957 (0.9963)      1.51 (0.09)
tied 0.5, supply 1 nH              0.78 (0.54 ss_hot)        1.0030 (1.0021 ff_cold)   0.9962 (0.9967)      1.52 (0.44)
tied 1, supply 1 nH                -0.44 (-0.46 ff_cold)     1.0028 (1.0019 ff_cold)   0.9957 (0.9963)      1.54 (0.30)
tied 0.5, supply 3 nH              1.0002 (1.0002 ff_cold)   1.0031 (1.0021 ff_cold)   0.9964 (0.9969)      1.82 (0.90)
tied 1, supply 3 nH                0.92 (0.75 ss_hot)        1.0029 (1.0020 ff_cold)   0.9960 (0.9965)      1.90 (0.89)
=================================  ========================  ========================  ===================  ===================

The supply cases have 1 nH on vss_cm, and the ground and tied cases 1 nH of supply wire unless
named. The worst abs(Scc11) is at ss_hot in every case, and the least rejection at ff_cold. From
1 GHz up the fix's common-mode mu is at least 1.0185 (ss_hot, 0.5 nH of supply, 0.5 nH on vss,
1 nH on vss_cm). At tt the rejection (Sdd21 over Scc21 at 2.44 GHz) is 5.9 to 13.0 dB in the
cases with 1 nH on vss or vss_cm, 3.4 to 3.5 dB with the shorter wires and 1.5 to 1.9 dB with
tied pins (0.1 dB at ff_cold), against a goal of 6 dB. The feed resistor gives at most about 1.8 dB of rejection by itself, so 6 dB in
every case would need an input-side rejection, such as a tail resistor whose drop the replica
copies, which is not built.

The fix costs the following at tt on the schematic, against the first fix (``signoff run
signoff/lialna_diff.toml`` of each): 0.12 dB of gain (15.46 against 15.58 dB), 0.02 dB of noise
figure (2.32 against 2.30 dB, 3.10 against 3.08 dB at ss_hot), -16.8 against -16.7 dB of Sdd11,
and 10.55 against 10.66 mW, since M2's lower drain voltage takes 1% off the current. The feed
drops 0.375 V at tt and 0.445 V at ss_hot, where M2 keeps 0.671 V, and 0.475 V at the
ff_hot_low crossing, where M2 keeps 0.603 V (section Crossings of the differential version).

Ground sweep of both versions
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make ground-sweep`` finds the longest bondwire that each ground pin of either version
tolerates. It sweeps one pin's wire over 0, 0.1, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.6, 0.7,
0.75, 1, 1.5, 2 and 3 nH, with 1 nH of supply wire and 0.25 nH on the other ground pin. For each
pin and corner, benches/ground_sweep.py then prints the largest swept inductance at which mu from
0.1 to 10 GHz stays above 1 and the gain is at least 12 dB, and the figure that fails at the next
inductance. Each sweep keeps a run folder of its own (build/signoff/lialna.sim.ground_vss, for
example).

For lialna, the package testbench takes lvss for the wire of vss, lvss_deg for that of vss_deg
and lground for both, and the target sweeps each of the three. It runs ``signoff sim
signoff/lialna.toml package`` at tt, ss_cold and ff_cold on the extracted core and tank
(capacitance only). As in the package rows, mu comes from the S-parameter copy with low-loss wires
(0.15 ohm a nH) and the gain from the gain copy with wires of Q 10, which is the pessimistic side
of each figure. The table below was printed by the lialna part of ``make ground-sweep``.

=================  ========  ===============  ==========  ====================
Wire swept         Corner    Largest passing  Next swept  Failing figure there
=================  ========  ===============  ==========  ====================
vss                tt        0.35 nH          0.4 nH      mu 0.9967
vss                ss_cold   0.4 nH           0.45 nH     mu 0.9941
vss                ff_cold   0.3 nH           0.35 nH     mu 0.9980
vss_deg            tt        0.6 nH           0.7 nH      gain 11.96 dB
vss_deg            ss_cold   0.5 nH           0.6 nH      gain 11.71 dB
vss_deg            ff_cold   0.7 nH           0.75 nH     gain 11.83 dB
Both               tt        0.4 nH           0.45 nH     mu 0.9981
Both               ss_cold   0.4 nH           0.45 nH     gain 11.98 dB
Both               ff_cold   0.35 nH          0.4 nH      mu 0.9968
=================  ========  ===============  ==========  ====================

The largest inductance of vss is 0.35 nH at tt and 0.3 nH at ff_cold, its worst corner, so the
package rows' 0.25 nH leaves it 0.05 nH of margin. vss_deg holds 0.6 nH at tt and 0.5 nH at
ss_cold, and both wires together 0.4 nH at tt and 0.35 nH at ff_cold. Each limit holds with
0.25 nH on the other ground pin, where it was swept, and they do not hold together: 0.3 nH on vss
fails with 0.5 nH on vss_deg (gain below 12 dB at ss_cold) and with a vss_deg wire shorter than
0.25 nH (mu below 1). The pin tables therefore give vss 0.25 nH, or 0.3 nH when vss_deg has
0.25 nH. The same runs give the least mu at ff_cold and the gain at ss_cold below.

=========  ==========  ==========  ==========  ==========  ==========  ==========
Wire       vss         vss         vss_deg     vss_deg     Both        Both
(nH)       mu          gain (dB)   mu          gain (dB)   mu          gain (dB)
=========  ==========  ==========  ==========  ==========  ==========  ==========
0          1.0001      13.13       1.0001      14.07       1.0001      14.10
0.1        1.0001      13.14       1.0001      13.64       1.0001      13.74
0.2        1.0001      13.07       1.0001      13.22       1.0001      13.27
0.25       1.0001      13.02       1.0001      13.02       1.0001      13.02
0.3        1.0001      12.96       1.0001      12.82       1.0001      12.76
0.35       0.9980      12.89       1.0001      12.63       1.0001      12.50
0.4        0.9890      12.82       1.0001      12.44       0.9968      12.24
0.45       0.9730      12.75       1.0001      12.25       0.9921      11.98
0.5        0.9451      12.68       1.0001      12.07       0.9867      11.73
0.6        0.7712      12.54       1.0001      11.71       0.9751      11.25
0.7        -0.3233     12.40       1.0001      11.37       0.9636      10.79
0.75       -0.6214     12.34       1.0001      11.20       0.9585      10.58
1          -0.8993     12.05       1.0001      10.41       0.9417      9.58
1.5        -0.9609     11.62       1.0001      8.99        0.9471      7.94
2          -0.9737     11.34       1.0001      7.76        0.9649      6.63
3          -0.9807     11.00       1.0001      5.68        0.9851      4.56
=========  ==========  ==========  ==========  ==========  ==========  ==========

vss is limited by mu, which dips below 1 between 0.76 and 0.84 GHz, near the resonance of the
ground and supply wires with the bypass (section Package). vss_deg is limited by gain, because
its wire adds to Ldeg and costs about 0.4 dB for each 0.1 nH, while mu holds at every swept
inductance. With a wire on vss_deg as long as that of vss, mu holds 0.05 nH further than with vss
alone. S11 is -8.6 dB or better at every point that passes.

For lialna_diff, the same target runs ``signoff sim signoff/lialna_diff.toml package`` at tt,
ss_hot, ss_cold and ff_cold on its schematic. It sweeps lvss with lcm at 0.25 nH, lcm with lvss
at 0.25 nH, and lvss with vss_cm tied to vss on the die (tied at 1), where both pins return
through the one wire. There a point passes when the mu of both modes stays above 1 and the
differential gain is at least 12 dB. The table below was printed by the lialna_diff part of
``make ground-sweep``, on the schematic with the estimated wire loads and the pads of the
package testbench (150 fF to vss_cm, 50 fF to vss).

==========================  ========  ===============  ==========  =============================
Wire swept                  Corner    Largest passing  Next swept  Failing figure there
==========================  ========  ===============  ==========  =============================
vss                         tt        1.5 nH           2 nH        common-mode mu -0.50
vss                         ss_hot    1.5 nH           2 nH        common-mode mu -0.34
vss                         ss_cold   1.5 nH           2 nH        common-mode mu -0.33
vss                         ff_cold   1.5 nH           2 nH        common-mode mu -0.61
vss_cm                      tt        1.5 nH           2 nH        common-mode mu 0.995
vss_cm                      ss_hot    1.5 nH           2 nH        common-mode mu 0.986
vss_cm                      ss_cold   1.5 nH           2 nH        common-mode mu 0.994
vss_cm                      ff_cold   2 nH             3 nH        common-mode mu 0.972
vss_cm tied to vss          tt        1 nH             1.5 nH      common-mode mu 0.68
vss_cm tied to vss          ss_hot    1.5 nH           2 nH        common-mode mu 0.65
vss_cm tied to vss          ss_cold   1.5 nH           2 nH        common-mode mu 0.24
vss_cm tied to vss          ff_cold   1 nH             1.5 nH      common-mode mu -0.29
==========================  ========  ===============  ==========  =============================

Every limit of lialna_diff is set by the common mode. The differential mu and the gain hold at
every swept point (the gain is 13.9 dB or more up to 3 nH on any pin). The largest inductance is
1.5 nH on vss and on vss_cm with the other pin at 0.25 nH, and 1 nH for the one wire of tied
pins, against 0.3 nH on vss and 0.5 nH on vss_deg for lialna, each with 0.25 nH on the other
ground pin. The limits hold only where they were swept: 1.5 nH on vss beside a shorter vss_cm
wire, a down-bond for example, fails. The common mode turns negative-resistance there, and an
inductive common-mode return at the board, such as a balun's centre tap, makes it oscillate.

Crossings of the differential version
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make diff-crossings`` runs the half testbench and the differential gain and start-up decks
at the crossings of benches/blocks/diff.toml, the same corners as lialna's, on the schematic with
ideal grounds. The standby column is at 125 C and 1.98 V, read before the leakage has settled
like every standby figure in these notes. The half testbench and the gain deck gave the same
gain at every crossing to within 0.001 dB, so the table gives it once.

===================================  ============  ==========  ========  ========  =========  ==========  ===========  ==========
Corner                               Current (mA)  Gain (dB)   S11 (dB)  NF (dB)   Feed drop  M2 Vds (V)  Start-up     Standby
                                                                                   (V)                    (us)         (uA)
===================================  ============  ==========  ========  ========  =========  ==========  ===========  ==========
ss_cold                              4.27          15.02       -15.8     1.98      0.303      0.961       1.35         0.0025
ff_hot_low                           8.24          15.46       -17.9     2.82      0.475      0.603       0.73         0.0095
ss_passives_low                      7.19          15.02       -16.9     2.30      0.393      0.938       0.72         0.0024
ss_passives_low, -40 C and 1.62 V    5.95          14.82       -17.4     1.87      0.318      0.923       0.75
ff_passives_high                     5.05          15.55       -15.6     2.33      0.368      0.995       1.34         0.0099
ff_passives_high, -40 C and 1.62 V   4.16          15.21       -15.0     1.92      0.296      0.973       1.37
===================================  ============  ==========  ========  ========  =========  ==========  ===========  ==========

Every crossing holds every row. mu is 1.0001 to 1.0002 throughout, and the lowest M1 drain is
0.338 V at ff_passives_high, -40 C and 1.62 V. The feed costs the most headroom at ff_hot_low,
where it drops 0.475 V and M2 is left with 0.603 V. At -40 C and 1.62 V the feed
drops 0.30 to 0.32 V and M2 keeps at least 0.92 V.
