# lialna

lialna is a 2.44 GHz low-noise amplifier hard macro on SKY130 at 1.8 V, for the receiver of an
industrial wireless-sensor radio. It is an inductively degenerated cascode biased by a
constant-gm beta multiplier, with an enable pin, lumped inductors of Q 10, a bondwire and pad at
the input, and a tuned LC load that drives a passive mixer. The gain is set by a resistor ratio:
the bias makes gm of the input device follow 1/Rbias, and a poly shunt of the same resistor unit
across the tank sets most of the load, so the voltage gain follows Rload/Rbias over process and
temperature.

```
 50 ohm port -- bondwire 1 nH --+-- rf_in -- Lg 6.9 nH -- Cdc --+-- M1 gate            vdd
                (package)       |                               |   Cex                |
                              Cpad 200 fF                     Rfeed --+-- M1 source    Lout 4 nH || Rload || Ctank
                                                                |     |                |
                                                    vbias, vcas  |    Ldeg 0.56 nH     +-- M2 drain (gate at vcas)
                                                    lna_bias ----+     |                |
                                                    (en)              vss_deg          Cout -- rf_out -- mixer
```

Ldeg returns through a ground pin of its own, vss_deg, and the core's supply bypass is damped, so
that the macro stays stable with the supply and ground bondwires of the Ports table.

The differential version, lialna_diff, holds the same rows with differential ports. Two half
stages of 56 fingers share one bias, and their degeneration coils join at vss_cm, a virtual
ground for the signal that returns to the board through a pin of its own. Ground inductance then
acts on the common mode only. Each half drives its own tank and mixer. Both tanks and their
coils hang from a node feed, which the core feeds from vdd through 80 ohm. The halves' signal
currents cancel there, so only the common mode sees that resistance, and it damps the loop that
a ground wire closes from the outputs to the inputs. The Cdc plates and the lg leads sit over an
li1 shield on vss_cm, and the input pads must be shielded on vss_cm too, so that the input
network's parasitics return to the sources' node and not to vss. The bias bypass returns to vdd
and the damped supply bypass to vss_cm.

```
 rf_in_p -- bondwire -- Lg 11.1 nH -- Cdc --+ M1p gate     feed -- Lout 4.8 nH || Rload || Ctank -- M2p drain -- Cout -- rf_out_p
                                            | M1p source -- Ldeg 0.56 nH --+
                                                                            vss_cm (own pin)
                                            | M1n source -- Ldeg 0.56 nH --+
 rf_in_n -- bondwire -- Lg 11.1 nH -- Cdc --+ M1n gate     feed -- Lout 4.8 nH || Rload || Ctank -- M2n drain -- Cout -- rf_out_n
                       lna_bias (shared): vbias through Rfeed to each gate, vcas to both cascodes
                       vdd -- 80 ohm -- feed (in the core)
```

## Results

Every figure below comes from `signoff run signoff/lialna.toml` in a CI run on a clean clone,
which ends in SIGNOFF PASS; the project figures that are no row (S21, mu from 1 to 10 GHz, the
transistor two-tone) are printed by the same benches under `signoff sim`. The benches simulate the
drawn core and the drawn tank as Magic extracts them (capacitance only), with the lumped coils as
netlists. The sign-off command labels these rows "met on the schematic", because ind_q10 is a
listed cell with no layout: it is a lumped model of the specification's Q 10 coils, and no
layout draws it. Its note "simulated from the SPICE netlist" names ind_q10 alone. The worst case is over the corners tt, ss_hot, ss_cold and ff_cold,
and the mismatch rows use fixed-seed samples (10, or 30 for the supply spread).

| Row | Limit | Typical (tt) | Worst | Bench | Source |
|---|---|---|---|---|---|
| Gain at 2.44 GHz into the mixer load | at least 12 dB | 15.92 dB | 15.54 dB (ss_cold) | gain | extracted core and tank |
| Gain spread over the corners | at most 3 dB | | 0.38 dB | gain | extracted core and tank |
| Gain with mismatch | at least 12 dB | | 15.79 dB (tt, sample 5) | gain | extracted core and tank |
| Noise figure, 2.40 to 2.48 GHz | at most 5.0 dB (stretch 3.5 dB) | 2.02 dB | 2.78 dB (ss_hot) | noise | extracted core and tank |
| S11, 2.40 to 2.48 GHz | at most -7 dB (stretch -10 dB) | -14.1 dB | -13.0 dB (ss_hot) | sparam | extracted core and tank |
| Stability factor mu, 0.1 to 10 GHz | above 1 | 1.0002 | 1.0001 (ff_cold) | sparam | extracted core and tank |
| S21 at 2.44 GHz, 50 ohm load (project figure) | | 9.98 dB | | sparam | extracted core and tank |
| mu from 1 to 10 GHz (project figure) | | 1.046 at 1 GHz | 1.035 at 1 GHz (ff_cold) | sparam | extracted core and tank |
| IIP3, tones at 2.40 and 2.44 GHz | at least -12 dBm | -1.03 dBm | -1.71 dBm (ss_cold) | model | model fitted on the extracted core and tank |
| IIP3, transistor two-tone of the whole macro (project figure) | | -1.59 dBm | -2.30 dBm (ff_cold) | model | extracted core and tank |
| Model gain against transistors | within 0.5 dB | 0.09 dB | | model | model against extracted core and tank |
| Model IIP3 against a transistor two-tone (project row) | at most 1.5 dB | 0.56 dB | 0.99 dB (ff_cold) | model | model against extracted core and tank |
| Model noise figure against the noise bench, 2.40 to 2.48 GHz (project row) | at most 0.3 dB | 0.017 dB | 0.028 dB (ss_hot) | model | model against extracted core and tank |
| Power, enabled | at most 12 mW | 9.19 mW | | whole | extracted core and tank |
| Standby at 125 C and 1.98 V | at most 1 uA | 0.0039 uA | 0.0084 uA (ff_cold) | startup | extracted core and tank |
| Tone gain after enable, -40 dBm | at least 12 dB | 15.91 dB | 15.53 dB (ss_cold) | whole | extracted core and tank |
| Start-up, enable to 5% of final current | at most 5 us | 0.44 us | 0.69 us (ss_cold) | startup | extracted core and tank |
| Start-up with mismatch, tt and ss_cold | at most 5 us | 0.48 us | 0.82 us (ss_cold) | startup | extracted core and tank |
| Current after a 100 us ramp with en tied to vdd (project row) | at least 2 mA | 5.10 mA | 3.70 mA (ss_cold) | startup_modes | extracted core and tank |
| Current after en pulsed low for 2 us (project row) | at least 2 mA | 5.10 mA | 3.70 mA (ss_cold) | startup_modes | extracted core and tank |
| Settling after the enable pulse (project row) | at most 5 us | 0.45 us | 0.70 us (ss_cold) | startup_modes | extracted core and tank |
| Supply current's sigma over mean, 30 samples (project row) | at most 6% | 5.12% | | gain | extracted core and tank |
| mu in the package, 0.1 to 10 GHz (project row) | above 1 | 1.0002 | 1.0001 (ff_cold) | package | extracted core and tank, bondwires |
| S11 in the package (project row) | at most -7 dB | -11.2 dB | -10.7 dB (ff_cold, 0.5 nH) | package | extracted core and tank, bondwires |
| Gain in the package (project row) | at least 12 dB | 13.75 dB | 13.02 dB (ss_cold, 1 nH) | package | extracted core and tank, bondwires |

The standby figures are the startup testbench's mean supply current with en low at 125 C and
1.98 V. It is read 2 to 3.5 us after the supply ramp, before the leakage has settled, so the
settled standby current is higher than these figures.

The package rows hold at every corner with 0.5, 1 and 2 nH of supply wire; their typical figures
are at 1 nH. The core alone, `signoff run signoff/lna_core.toml`, passes DRC in the kit's KLayout
deck and in Magic, LVS with netgen, extraction, a gain row on the drawn core, and its planted
layout fault. The core measures 50,768 um2 (lna_core.area_um2). The tank alone,
`signoff run signoff/lna_tank.toml`, passes the same checks with a row on the peak of its drain
impedance (2.33 to 2.57 GHz over the corners) and its planted open drain ledge, and measures
1,260 um2.

### lialna_diff

Every figure in this table comes from `signoff run signoff/lialna_diff.toml` in the same CI run,
which ends in SIGNOFF OPEN with only the model's two rows open. lna_core_diff is not drawn yet,
so every row is on the schematic, which carries junction areas, the planned diffusion lengths,
wire loads estimated from lna_core's extraction and the input shield estimated from Magic's
coefficients. Gain and noise are referred to the 100 ohm differential source, and S-parameters
are mixed-mode. The package rows run three groups of cases at every corner: 1 nH of supply wire
with 0.25, 0.5 or 1 nH on vss and 0.25 or 1 nH on vss_cm, 0.5 or 3 nH of supply wire with the
same vss wires and 1 nH on vss_cm, and vss_cm tied to vss on the die with 0.5 or 1 nH on the one
wire and 0.5, 1 or 3 nH of supply wire. One input bondwire is 20% long, and each pad returns
150 fF to vss_cm and 50 fF to vss.

| Row | Limit | Typical (tt) | Worst | Bench |
|---|---|---|---|---|
| Differential gain at 2.44 GHz into the mixer loads | at least 12 dB | 15.46 dB | 15.02 dB (ss_cold) | gain |
| Gain spread over the corners | at most 3 dB | | 0.44 dB | gain |
| Gain with mismatch, 10 samples | at least 12 dB | | 15.26 dB (tt, sample 10) | gain |
| Noise figure, 2.40 to 2.48 GHz | at most 5.0 dB (stretch 3.5 dB) | 2.32 dB | 3.10 dB (ss_hot) | noise |
| Sdd11, 2.40 to 2.48 GHz | at most -7 dB (stretch -10 dB) | -16.8 dB | -15.5 dB (ss_hot) | sparam |
| Differential-mode mu, 0.1 to 10 GHz | above 1 | 1.0002 | 1.0001 (ff_cold) | sparam |
| Sdd21 at 2.44 GHz, 50 ohm loads (project figure) | | 9.29 dB | | sparam |
| IIP3 and model gain | at least -12 dBm, within 0.5 dB | not measured | | model, open |
| Power, enabled | at most 12 mW | 10.55 mW | | whole |
| Standby at 125 C and 1.98 V | at most 1 uA | 0.0039 uA | 0.0095 uA (ff_cold) | startup |
| Tone gain after enable, -40 dBm | at least 12 dB | 15.44 dB | 15.00 dB (ss_cold) | whole |
| Start-up, enable to 5% of final current | at most 5 us | 1.01 us | 1.35 us (ss_cold) | startup |
| Start-up with mismatch, tt and ss_cold | at most 5 us | 1.03 us | 1.36 us (ss_cold) | startup |
| Current after a supply ramp and after an enable pulse (project rows) | at least 2 mA | 5.86 mA | 4.27 mA (ss_cold) | startup_modes |
| Settling after the enable pulse (project row) | at most 5 us | 1.02 us | 1.35 us (ss_cold) | startup_modes |
| Sdd11 in the package (project rows) | at most -7 dB | -16.7 dB | -15.3 dB (ss_cold, 1 nH on vss_cm) | package |
| Differential mu in the package (project rows) | above 1 | 1.0002 | 1.0001 (ff_cold) | package |
| Common-mode mu in the package, 0.1 to 10 GHz (project rows) | above 1 | 1.0032 | 1.0019 (ff_cold, tied on 1 nH) | package |
| Largest abs(Scc11) in the package, 0.1 to 10 GHz (project rows) | below 1 | 0.9965 | 0.9970 (ss_hot) | package |
| Gain in the package (project rows) | at least 12 dB | 15.34 dB | 14.57 dB (ss_cold, 3 nH of supply wire) | package |
| Gain change against no ground inductance (project row) | at most 0.5 dB | 0.09 dB | 0.41 dB (ff_cold, 1 nH on vss_cm) | package |
| Common-mode ringing 20 ns after a step, over the peak (project rows) | at most 0.1 | 0.0001 | 0.0002 | package_step |
| Sdd21 over Scc21 at 2.44 GHz (project figure) | | 3.4 dB | 0.1 dB (ff_cold, tied on 1 nH) | package |

Standby is read as lialna's, 2 to 3.5 us after the supply ramp, before the leakage has settled,
so the settled standby current is higher than its figures.

The package figures at typical are at 1 nH of supply wire and 0.25 nH on vss and on vss_cm. From
1 GHz up the common mode's mu is at least 1.0185 (ss_hot). Most of the gain change comes from
the testbench's Q 10 wires, which keep their 2.44 GHz loss at DC and so lower the bias current
through 1.53 ohm under the sources. After a common-mode step the outputs settle with the mixers'
IF networks over about 20 ns, with 24 to 50% of the peak left after 20 ns (printed as
settle_ratio), because the feed resistor passes the common mode to the drains at low
frequency. The ringing rows read what stays after a 2 ns moving mean. At tt the common-mode
rejection is 5.9 to 13.0 dB in the cases with 1 nH on vss or vss_cm, 3.4 to 3.5 dB with the
shorter wires and 1.5 to 1.9 dB with tied pins (0.1 dB at ff_cold), against a goal of 6 dB. The fix costs 0.12 dB of gain, 0.02 dB of noise figure and up to 0.475 V
of headroom (ff_hot_low), and M2 keeps at least 0.60 V at every corner and crossing (sizing
notes, section Common mode in a package).

### What each run includes

No run sees every effect of the drawn macro, so each figure is read against what its run leaves
out.

| Run | lna_core and lna_tank | Diffusion lengths | Gate and source resistance | Supply and ground |
|---|---|---|---|---|
| `signoff run signoff/lialna.toml`, locked rows | Magic extraction, capacitance only | none (reference stress) | none | ideal |
| the same run, package rows | Magic extraction | none | none | a bondwire on each pin |
| `signoff run signoff/lialna_lde.toml` | schematics, no wiring capacitance | drawn | none | ideal |
| `make parasitics` (outside CI) | Magic extractions, with 1.85 ohm at lg and 0.16 ohm at deg | none | estimated | ideal |
| `signoff run signoff/lna_core.toml` and `lna_tank.toml` | Magic extraction of each alone | none | none | ideal |
| `signoff run signoff/lialna_diff.toml` | lna_core_diff's schematic with estimated wire loads, lna_tank's schematic | planned | none | ideal, or a bondwire on each pin in the package rows |

The drawn diffusion lengths move the current at tt from 5.105 to 5.076 mA (lialna_lde.toml, which
holds gain, start-up, power and this current on rows of the project's own). The resistance
estimates cost 0.24 dB of gain and up to 0.18 dB of noise figure, which leaves 15.31 dB and
2.97 dB at the worst corners (`make parasitics`, with the drawn tank). The package costs 1.4 to 2.5 dB of gain against the ideal
ground. The sizing notes (doc/sizing.rst) hold each of these runs with its figures, and
signoff/pending names what the sign-off cannot see and what stands in for it.

The configurations carry planted faults, which their runs show caught: a decade slip in Ldeg
fails S11, a model line that takes Ldeg's loss from Lg fails the model's gain agreement, a
second-order inversion in the model bench that leaves out the drain transfer fails the model's
IIP3 agreement, overlapped bias columns in the core's layout script and an open drain ledge in
the tank's fail LVS, and the n half of lialna_diff wired to the p half's drain fails the
differential gain. The open items on signoff/pending are the differential version's model rows
and its drawn core, the findings of the last design review that those parts and the drawn cores'
details still have to close (review_Y3 to review_Y11, review_Z4 and review_Z5), and the 'tool:'
row for the diffusion lengths. The datasheet (doc/datasheet.rst) gives every figure at each
corner with its curves.

![lna_core layout](doc/lna_core_layout.png)

The picture is generated from the GDS by `make picture` (doc/layout_png.py).

## Ports

| Port | Direction | Description |
|---|---|---|
| rf_in | input | RF input, from the pad through the bondwire; DC-blocked on chip |
| rf_out | output | RF output to the mixer, DC-blocked by Cout |
| en | input | enable, high at vdd; low pulls every bias node to a rail |
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | ground of the core, the tank, the pad and the mixer, bonded with at most 0.25 nH, or 0.3 nH when vss_deg has 0.25 nH |
| vss_deg | ground | return of Ldeg, bonded to the board on its own with at most 0.5 nH |

The limits are the longest swept wires of the lialna part of `make ground-sweep` at which mu stays
above 1 and the gain at least 12 dB at tt, ss_cold and ff_cold, on the extracted core and tank with
1 nH on vdd and 0.25 nH on the other ground pin. The limits do not hold together: 0.3 nH on vss
fails with 0.5 nH on vss_deg (gain below 12 dB at ss_cold) and with a vss_deg wire shorter than
0.25 nH (mu below 1).

lialna_diff has the same en and vdd, and these ports:

| Port | Direction | Description |
|---|---|---|
| rf_in_p, rf_in_n | input | differential RF input, 100 ohm, from the pads through the bondwires; DC-blocked on chip |
| rf_out_p, rf_out_n | output | differential RF output to the mixer, each half DC-blocked by its Cout |
| vss | ground | ground of the core, the tanks, the pads' ESD devices and the mixers, bonded with at most 1.5 nH when vss_cm has 0.25 nH; it fails beside a shorter vss_cm wire |
| vss_cm | ground | common node of the two Ldeg coils and the input shields, bonded to the board on its own with at most 1.5 nH when vss has 0.25 nH, or joined to vss with at most 1 nH on the one wire |

Each input pad must be shielded on vss_cm, so that at least 150 fF of its capacitance returns
there, and its ESD device may put at most 50 fF on vss. That device returns to vss_cm, for
example as a diode in a p-well isolated by deep nwell, with a clamp from vss_cm to vss for the
discharge path. The limits are the longest swept wires of the lialna_diff part of
`make ground-sweep` at which the mu of both modes stays above 1 and the gain at least 12 dB at
the four corners, on the schematic with 1 nH on vdd and 0.25 nH on the other ground pin, and
each holds only there, where it was swept. 1.5 nH on vss beside a shorter vss_cm wire, a
down-bond for example, fails: the common mode turns negative-resistance, and an inductive
common-mode return at the board, such as a balun's centre tap, makes it oscillate.

## Blocks

| Block | File | Contents |
|---|---|---|
| lialna | ip/lialna.spice | top level: core, inductors, tank |
| lna_core | ip/lna_core.spice | stage, bias and the damped supply bypass (the drawn cell) |
| lna_stage | ip/lna_stage.spice | M1 and M2 (96 fingers of 3 um, L 0.15 um), Cdc, Cex, Rfeed, bias bypasses |
| lna_bias | ip/lna_bias.spice | beta multiplier with a 12-finger cascoded replica of M1, start-up, enable switches, vcas |
| lna_tank | ip/lna_tank.spice | Rload, Ctank, Cout (drawn by layout/tank.py) |
| ind_q10 | ip/ind_q10.spice | lumped inductor with series loss for Q of 10 at 2.44 GHz |
| lialna_diff | ip/lialna_diff.spice | differential top level: core, two of each inductor, two tanks |
| lna_core_diff | ip/lna_core_diff.spice | two half stages, one lna_bias, grounded gates between the halves, bias and supply bypass, the tanks' 80 ohm feed resistor (to be drawn) |
| lna_half | ip/lna_half.spice | M1 and M2 of a half (56 fingers of 3 um), Cdc (cap_mim_m3_2), Rfeed |
| lna_core_diff_wires | ip/lna_core_diff_wires.spice | wire loads estimated from lna_core's extraction and the input's li1 shield on cm, until lna_core_diff is drawn |

The devices of lna_stage and lna_bias carry the sa, sb and sd of their drawn diffusion, which
`$PYTHON_EXE layout/diffusion.py` prints from the layout scripts. The devices of lna_half and
lna_core_diff carry those of the planned finger rows, which `make diff-plan` prints.

The model, model/lialna.va, is a Verilog-A description for OpenVAF of the macro from rf_in to
the mixer input, with a mixer load inside it that the parameter mixer=0 leaves out, and a pin
vss_deg for the degeneration's return. The model bench (benches/model.py) takes the macro's
operating point, fits the model's parameters at each corner from runs of the extracted core at
its ports on that bias, of the extracted tank and of the switch pair, takes the noise of each
loss and the core's noise currents from block .noise runs, then compares its gain, noise figure
and two-tone IIP3 with transistor runs of the whole macro. It writes a parameter file a corner,
which `make model-params` copies to model/lialna_CORNER.inc. `make model` compiles the model into
build/model/lialna.osdi, which every simulation of signoff/lialna.toml loads.

The testbenches are plain ngspice decks in benches/, with the port, package, bondwire and mixer
load fixtures in benches/common/. The package bench (benches/package.spice) gives every supply
and ground pin its own bondwire to the board and reads each port across its own terminals. The
post script benches/measure.py reduces each run (S-parameters through scikit-rf, noise figure
referred to a 290 K source, gain referred to the port's available voltage). The sizing notes in
doc/sizing.rst record the input-device sweep, the mixer load, the tank, the bias against supply,
the crossings, the diffusion lengths, the gate and source resistance, the package and the
retune. doc/design_review.rst holds the review table and doc/failures.rst the design failures met
so far.

## Layout

The core is drawn by klayout.db scripts in layout/: lna_core.py places the input stage
(stage.py), the bias (bias.py), fourteen damping resistors and eight 50 um supply-bypass MIMs,
runs the bias lines and supplies, and labels the ports. Every device is drawn from the kit's
layers with the unit shapes in units.py. `make layout` writes build/gds/lna_core.gds, and
`make check` draws it before the sign-off runs. No GDS or extraction output is kept in the
repository.

| Port | Metal | Edge |
|---|---|---|
| lg | met2 | left, to Lg |
| deg | met2 | bottom, to Ldeg |
| drain | met2 | top, to Lout and the tank |
| en | met2 | right |
| vdd | met4 | top of the supply bypass |
| vss | met2 | bus below the blocks, the one substrate tap net |

Each island between an M1 and an M2 finger is contacted and strapped into the one net mid, and
the replica stacks likewise, since netgen merges MOS fingers only in parallel. The bias draws
every NMOS finger in rows of M1's length and island pattern with four dummy gates at each end,
and the PMOS mirror rows end in dummy fingers, so that the replica sees M1's stress. A tap sheet
under Cdc's bottom plates and a closed tap ring around M1 and M2 return to vss on a rail of
their own. A res_high_po body drawn at l extracts at exactly l.

layout/tank.py draws lna_tank. Rload is three res_high_po units of 5.73 by 4 um in one row, in
the orientation and pitch of Rbias, with a shorted dummy on vss at each end. Ctank (17 um) and
Cout (19.85 um) are cap_mim_m3_1 units above the row. Cout's bottom plate sits on the drain bar
and takes Ctank's top plate over in met4, so the drain and out nets stay short. `make layout`
writes build/gds/lna_tank.gds as well. The tank measures 1,260 um2 (lna_tank.area_um2), and
signoff/lna_tank.toml judges it alone: DRC, LVS, extraction, the peak of its drain impedance
with a fixed coil, and a planted open drain ledge.

| Port | Metal | Edge |
|---|---|---|
| drain | met2 | left, to the core's drain and Lout |
| out | met4 | right, on Cout's top plate |
| vdd | met2 | bottom, under Cout |
| vss | met2 | bottom, beside vdd, the substrate tap |

## Usage

The project needs ngspice 45, the SKY130 kit under `PDK_ROOT` (sky130A), Python 3.11 with pip,
KLayout with its Python module (the kit tools' Python in `PYTHON_EXE`), Magic, netgen, OpenVAF and
`signoff`, the sign-off command installed on the design machine. Only a run whose last line is
SIGNOFF PASS is signed off.

To simulate the macro at typical and print its figures:

    make sim

To draw the core, run every test and `signoff run` on each configuration in signoff/ (this is
the CI command):

    make check

The configurations are signoff/lialna.toml (every locked row and the project's own, on the
extracted core and tank), signoff/lna_core.toml and signoff/lna_tank.toml (the drawn core and
tank alone), signoff/lialna_lde.toml (the schematic with the drawn diffusion lengths) and
signoff/lialna_diff.toml (the differential version, on its schematic). Both commands install
the Python packages in requirements.txt first. `make model-params` renews the model's parameter
files. `make sizing` reruns the input-device sweep, `make blocks` the block
decks at the corners, `make parasitics` the gain, noise and sparam benches with the estimated
gate and source resistance, `make half` the differential half stage at the corners,
`make diff-crossings` the differential version at the crossings, `make diff-plan` its finger
plan, `make plots` the datasheet's curves and `make picture` the layout picture; none of them
is part of CI. The crossings are run by the commands in the sizing notes.

## Scope

The macro holds no logic, so the specification's logic clauses (self-checking bench, reset test,
OpenROAD flow, logic fault) have no object here. The inductors are lumped models of Q 10 outside
the core, as the specification sets. The kit has three fixed spiral models
(sky130_fd_pr__ind_03_90, _05_125 and _05_220), none with the specified value and Q. The
specification's benches return every node to an ideal ground; the package bench adds the
bondwires.
