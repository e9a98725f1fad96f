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
sized on the half testbench (``benches/sizing/half.spice``, ``make half``), which drives one
half of the macro in differential mode. That testbench reads about 0.07 dB under the
differential gain deck, because it drives one half alone and the shared vbias and vcas lines
then carry its signal, which cancels in the pair. Every figure below is on the schematic, which
carries junction areas, the planned diffusion lengths and the estimated wire loads.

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

64 fingers (2.8 mA a half) would leave the pair 0.01 mW under the 12 mW limit, so the half has
56 fingers and 2.5 mA, which keeps the pair under the 11 mW budget. The halves' input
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

The figures of the chosen half, from ``make half`` at the four corners, are below. The pair's
power is at the corner's own supply.

=========  ===========  =========  ========  ========  ========  ===============
Corner     Power (mW)   Gain (dB)  S11 (dB)  NF (dB)   mu        M1 drain (V)
=========  ===========  =========  ========  ========  ========  ===============
tt         10.65        15.50      -17.0     2.31      1.0002    0.444
ss_hot     9.53         15.37      -15.7     3.09      1.0002    0.506
ss_cold    6.98         15.06      -15.7     1.97      1.0002    0.355
ff_cold    12.50        15.50      -18.4     1.76      1.0001    0.405
=========  ===========  =========  ========  ========  ========  ===============

With 10 mismatch samples at tt, the half testbench gave 15.29 to 15.68 dB of gain, 2.29 to
2.34 dB of noise figure and a supply current of 5.63 to 6.11 mA (2.6% sigma over mean).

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
drain are scaled by 56/96 for a half. lg keeps 14.4 fF for each Cdc bottom plate over its
shield and a 19.5 fF lead, 77 fF a half. vbias, vcas and vdd keep the single-ended values once,
because one bias and one bypass serve both halves. Without the wire loads, the first cut read
15.66 dB of gain and -5.4 dB of S11 at tt, and with them 15.33 dB and -13.3 dB.

Common mode in a package
~~~~~~~~~~~~~~~~~~~~~~~~

The package testbench of the differential version (benches/diff/package.spice) gives vdd a wire
of 0.5, 1 or 2 nH, the common node's pin vss_cm a wire of 0, 0.25 or 1 nH, and vss one or two
pads with wires of 0.25 nH. One input bondwire is 1.1 nH against 1.0 nH, because in a symmetric netlist no common
mode reaches the difference. The differential mode was stable at every case from the start.
The common mode, which a pseudo-differential pair does not reject (Scc21 is within 0.15 dB of
Sdd21 on the sparam testbench), was not. The table gives the least common-mode mu over lsupply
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
up to about 0.24 nH on vss. The package rows therefore run with one vss pad of 0.25 nH and with
two, whose wires are held coupled by 0.5 (0.19 nH together). Over all 72 cases the least mu of
both modes from 0.1 GHz is 1.0001, and from 1 GHz the common mode's is 1.0013 with one pad and
1.023 with two (ff_cold, no wire on vss_cm, 0.5 nH of supply). The edge lies between 0.25 and
0.275 nH on vss, so two pads are recommended.

Ground sweep of both versions
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table compares the two versions at tt with 1 nH of supply wire. For lialna,
``signoff sim signoff/lialna.toml package --at lground=...`` sets both the chip's ground wire
and the vss_deg wire, on the extracted core. For lialna_diff, lground is the vss_cm wire alone,
vss keeps two pads, and the core is the schematic, so the two columns show the trend of each
version and not a like-for-like comparison.

===========  ============  ============  ==============  ==============  ================
Ground wire  lialna S11     lialna gain   lialna_diff     lialna_diff     lialna_diff gain
(nH)         (dB)          (dB)          Sdd11 (dB)      gain (dB)       change (dB)
===========  ============  ============  ==============  ==============  ================
0            -14.17        14.81         -16.87          15.56           0
0.25         -11.11        13.77         -16.85          15.46           0.107
0.5          -10.45        12.43         -16.84          15.35           0.212
1            -10.48        10.13         -16.80          15.15           0.413
===========  ============  ============  ==============  ==============  ================

lialna also falls to mu 0.995 at 0.5 nH and 0.971 at 1 nH (near 0.78 GHz), where the
differential version holds both modes at every case. Most of the differential gain change is
not common mode leaking into the difference. The gain copies take wires of Q 10, whose 2.44 GHz
loss the testbench also applies at DC, so 1 nH on vss_cm puts 1.53 ohm under the sources and
lowers the pair's current. With low-loss wires in the gain copies (0.15 ohm a nH), the change
from 0 to 1 nH is 0.042 dB at tt and 0.047 dB at ff_cold, against 0.413 and 0.453 dB.

Crossings of the differential version
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make diff-crossings`` runs the half testbench and the differential gain and start-up decks
at the crossings of benches/blocks/diff.toml, the same corners as lialna's. The standby column
is at 125 C and 1.98 V.

===================================  ============  ==========  ==========  ========  ========  ===========  ==========
Corner                               Current (mA)  Half gain   Gain (dB)   S11 (dB)  NF (dB)   Start-up     Standby
                                                   (dB)                                        (us)         (uA)
===================================  ============  ==========  ==========  ========  ========  ===========  ==========
ss_cold                              4.31          15.06       15.12       -15.7     1.97      1.35         0.0025
ff_hot_low                           8.36          15.51       15.59       -18.3     2.81      0.72         0.0095
ss_passives_low                      7.25          15.04       15.11       -17.3     2.29      0.72         0.0024
ss_passives_low, -40 C and 1.62 V    6.00          14.83       14.90       -17.8     1.87      0.75
ff_passives_high                     5.12          15.64       15.71       -15.5     2.32      1.34         0.0099
ff_passives_high, -40 C and 1.62 V   4.21          15.30       15.37       -15.0     1.91      1.38
===================================  ============  ==========  ==========  ========  ========  ===========  ==========

Every crossing holds every row. mu is 1.0001 to 1.0002 throughout, and the lowest M1 drain is
0.350 V at ff_passives_high, -40 C and 1.62 V.
