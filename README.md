# lialna

lialna is a 2.44 GHz low-noise amplifier hard macro on SKY130 at 1.8 V, for the receiver of an
industrial wireless-sensor radio. It is an inductively degenerated cascode biased by a
constant-gm beta multiplier, with an enable pin, lumped inductors of Q 10, a bondwire and pad at
the input, and a tuned LC load that drives a passive mixer. The gain is set by a resistor ratio:
the bias makes gm of the input device follow 1/Rbias, and a poly shunt of the same resistor unit
across the tank sets most of the load, so the voltage gain follows Rload/Rbias over process and
temperature.

```
 50 ohm port -- bondwire 1 nH --+-- rf_in -- Lg 8.3 nH -- Cdc --+-- M1 gate            vdd
                (package)       |                               |   Cex                |
                              Cpad 200 fF                     Rfeed --+-- M1 source    Lout 4 nH || Rload || Ctank
                                                                |     |                |
                                                    vbias, vcas  |    Ldeg 0.49 nH     +-- M2 drain (gate at vcas)
                                                    lna_bias ----+     |                |
                                                    (en)              vss              Cout -- rf_out -- mixer
```

## Results

Every figure below comes from `signoff run signoff/lialna.toml` on the schematic (transistors,
kit devices and estimated wire loads; the core is not drawn yet). The worst case is over the
corners tt, ss_hot, ss_cold and ff_cold, and the mismatch rows use 10 fixed-seed samples.

| Row | Limit | Typical (tt) | Worst | Bench | Source |
|---|---|---|---|---|---|
| Gain at 2.44 GHz into the mixer load | at least 12 dB | 16.50 dB | 16.07 dB (ss_cold) | gain | schematic |
| Gain spread over the corners | at most 3 dB | | 0.43 dB | gain | schematic |
| Gain with mismatch | at least 12 dB | | 15.53 dB (tt, sample 10) | gain | schematic |
| Noise figure, 2.40 to 2.48 GHz | at most 5.0 dB (stretch 3.5 dB) | 2.05 dB | 2.78 dB (ss_hot) | noise | schematic |
| S11, 2.40 to 2.48 GHz | at most -7 dB (stretch -10 dB) | -19.8 dB | -16.1 dB (ss_cold) | sparam | schematic |
| Stability factor mu, 0.1 to 10 GHz | above 1 | 1.0002 | 1.0001 (ff_cold) | sparam | schematic |
| mu from 1 to 10 GHz (project figure) | | 1.042 at 1 GHz | 1.032 at 1 GHz (ff_cold) | sparam | schematic |
| IIP3 | at least -12 dBm | not measured | | model | model not built |
| Model gain against transistors | within 0.5 dB | not measured | | model | model not built |
| Power, enabled | at most 12 mW | 9.20 mW | | whole | schematic |
| Standby at 125 C and 1.98 V | at most 1 uA | 0.0087 uA | 0.0134 uA (ff_cold) | startup | schematic |
| Tone gain after enable, -40 dBm | at least 12 dB | 16.49 dB | 16.07 dB (ss_cold) | whole | schematic |
| Start-up, enable to 5% of final current | at most 5 us | 0.93 us | 1.24 us (ss_hot) | startup | schematic |
| Start-up with mismatch, tt and ss_cold | at most 5 us | 0.99 us | 1.31 us (ss_cold) | startup | schematic |

The run ends in SIGNOFF OPEN, not PASS: the model and the core's layout are not built yet, and
signoff/pending lists every row, part and planted fault that is still open, with its reason.

## Ports

| Port | Direction | Description |
|---|---|---|
| rf_in | input | RF input, from the pad through the bondwire; DC-blocked on chip |
| rf_out | output | RF output to the mixer, DC-blocked by Cout |
| en | input | enable, high at vdd; low pulls every bias node to a rail |
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | ideal return through the exposed pad |

## Blocks

| Block | File | Contents |
|---|---|---|
| lialna | ip/lialna.spice | top level: core, inductors, tank, wire loads |
| lna_core | ip/lna_core.spice | stage, bias and supply bypass (the cell to be drawn) |
| lna_stage | ip/lna_stage.spice | M1 and M2 (96 fingers of 3 um, L 0.15 um), Cdc, Cex, Rfeed, bias bypasses |
| lna_bias | ip/lna_bias.spice | beta multiplier, start-up, enable switches, cascoded replica, vcas |
| lna_tank | ip/lna_tank.spice | Rload, Ctank, Cout |
| ind_q10 | ip/ind_q10.spice | lumped inductor with series loss for Q of 10 at 2.44 GHz |
| lna_core_wires | ip/lna_core_wires.spice | estimated wire loads of the core |

The testbenches are plain ngspice decks in benches/, with the port, package and mixer load
fixtures in benches/common/. The post script benches/measure.py reduces each run (S-parameters
through scikit-rf, noise figure referred to a 290 K source, gain referred to the port's available
voltage). The sizing notes in doc/sizing.rst record the input-device sweep, the mixer load, the
tank and the bias against supply. doc/design_review.rst holds the review table and
doc/failures.rst the design failures met so far.

## Usage

The project needs ngspice 45, the SKY130 kit under `PDK_ROOT` (sky130A), Python 3.11 with pip,
and `signoff`, the sign-off command installed on the design machine. Only a run whose last line
is SIGNOFF PASS is signed off.

To simulate the macro at typical and print its figures:

    make sim

To run every test and `signoff run` on each configuration in signoff/ (this is the CI command):

    make check

Both install the Python packages in requirements.txt first. `make sizing` reruns the
input-device sweep and `make blocks` the block decks at the corners; neither is part of CI.

## Scope

The macro holds no logic, so the specification's logic clauses (self-checking bench, reset test,
OpenROAD flow, logic fault) have no object here. The inductors are lumped and lie outside the
core, since the kit has no inductor model, and the ground return is ideal.
