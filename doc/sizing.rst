Device sizing
=============

Input device
------------

M1 is an nfet_01v8 of 96 fingers of 3 um at L 0.15 um (W 288 um). It carries 5.0 mA at
typical, which is 17.4 uA/um or 52 uA a finger. The cascode M2 has the same finger geometry.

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
optimistic. Fingers of 3 um contacted at both ends keep the real gate resistance near 1 ohm
for the whole device.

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

Bias
----

The bias is a beta multiplier whose 1x side is two M1 fingers (3 um, L 0.15 um) under two M2
fingers, so the reference carries 1/48 of M1's current at M1's current density. The K side has
eight fingers (K of 4) over Rbias, six resistor units wired as 778 ohm. The PMOS mirror uses
pfet_01v8 at L 2 um.

M1's drain cannot sit at vbias, because vbias plus the cascode's VGS (0.90 to 0.97 V with body
effect) exceeds 1.62 V at ss. The replica is therefore cascoded like M1, by an M2 replica whose
gate is at vcas, and its drain follows M1's drain at any supply. vcas is VGS of a diode-connected
M2 replica plus the reference current through Rlevel (14 units). Since I times Rbias follows the
overdrive of a constant-gm device, M1's drain (0.35 to 0.56 V) tracks its saturation voltage.
Both sides of the 1:K pair are cascoded by the same device at vcas, so their drains match within
40 mV at every corner.

The table was printed by ``benches/blocks/bias_vdd.spice`` at tt process (``make blocks``). It
enables the core from power-down at each supply and reads the operating point from the end of a
5 us transient. M1's current moves by 6 to 7% and its gm by 4 to 5% between 1.62 and 1.98 V.

===========  ===================  ===================  ============  ============
Temperature  M1 current at 1.62   M1 current at 1.98   gm at 1.62    gm at 1.98
             V (mA)               V (mA)               V (mS)        V (mS)
===========  ===================  ===================  ============  ============
-40 C        3.93                 4.21                 54.9          57.6
27 C         4.61                 4.89                 54.4          56.6
125 C        5.53                 5.81                 53.2          55.0
===========  ===================  ===================  ============  ============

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
leave the bias its least headroom and start-up margin. The figures below were printed by these
commands, one bench at one corner at a time, on the schematic with Lg at 7.5 nH, Ldeg at
0.56 nH and Cex at 18 fF::

    for corner in ss_cold ff_hot_low ss_passives_low ff_passives_high; do
        signoff sim benches/blocks/blocks.toml bias_vdd --corner $corner --samples 0 --schematic
        for bench in tank mixer_load gain startup; do
            signoff sim benches/blocks/blocks.toml $bench --corner $corner --samples 0
        done
    done
    for corner in ss_passives_low ff_passives_high; do
        signoff sim benches/blocks/blocks.toml bias_vdd --corner $corner --samples 0 --schematic --at temp=-40
        for bench in gain startup; do
            signoff sim benches/blocks/blocks.toml $bench --corner $corner --samples 0 --at temp=-40 --at vdd=1.62
        done
    done

Note that every call empties ``build/signoff/blocks.sim.BENCH`` first, so copy a run folder
before the next call if you need its log.

The bias deck gives each figure at 1.62 V and at 1.98 V (the ``_1620`` and ``_1980`` names).

=================  ===========  ===========  ===========  =============  =============  =============
Corner             Temperature  M1 current   gm of M1     vbias (V)      vcas (V)       M1 drain (V)
                                (mA)         (mS)
=================  ===========  ===========  ===========  =============  =============  =============
ss_cold            -40 C        3.58, 3.80   50.4, 52.5   0.872, 0.875   1.234, 1.260   0.353, 0.383
ff_hot_low         125 C        6.54, 6.97   61.0, 63.6   0.798, 0.802   1.353, 1.400   0.535, 0.588
ss_passives_low    27 C         5.96, 6.44   60.9, 63.9   0.880, 0.885   1.362, 1.412   0.453, 0.503
ss_passives_low    -40 C        5.06, 5.51   62.8, 66.2   0.898, 0.903   1.292, 1.334   0.381, 0.424
ff_passives_high   27 C         3.74, 3.99   48.6, 50.9   0.784, 0.786   1.177, 1.204   0.398, 0.432
ff_passives_high   -40 C        3.13, 3.39   48.1, 50.9   0.805, 0.807   1.118, 1.147   0.330, 0.363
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
(2.6e-5 and 4.2e-5 uA), and their standby at 125 C and 1.98 V is the one in the 27 C row.

=================  ==============  =========  ==============  ============  ===============
Corner             Supply and      Gain (dB)  Supply current  Start-up      Standby at 125
                   temperature                (mA)            (us)          C, 1.98 V (uA)
=================  ==============  =========  ==============  ============  ===============
ss_cold            1.62 V, -40 C   16.31      3.80            1.21          0.0062
ff_hot_low         1.62 V, 125 C   16.43      6.94            0.77          0.0134
ss_passives_low    1.8 V, 27 C     16.24      6.68            0.72          0.0062
ss_passives_low    1.62 V, -40 C   15.98      5.36            0.76
ff_passives_high   1.8 V, 27 C     16.53      4.13            1.16          0.0134
ff_passives_high   1.62 V, -40 C   16.12      3.34            1.22
=================  ==============  =========  ==============  ============  ===============

Every block works at every crossing. The gain is at least 12 dB, start-up takes at most 5 us,
standby stays under 1 uA, and the bias starts in every run, with at least 3.34 mA against the
2 mA floor of the post script. M1's current is lowest (3.13 mA at 1.62 V) at ff_passives_high
and -40 C, below ss_cold's 3.58 mA, because high resistors set a low current. gm of M1
follows 1/Rbias (48 mS with high resistors, 66 mS with low ones), and Rload moves with Rbias, so
the gain stays within 15.98 to 16.53 dB. The lowest M1 drain, 0.330 V, is at ff_passives_high
and -40 C, where the current is lowest. In the tank, the MIM corners move the peak from 2.31 to
2.60 GHz, while Z_T/R_unit stays within 0.182 to 0.200, inside the span of the locked corners.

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
