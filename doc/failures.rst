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
M1's drain no longer sits at vbias. Standby is now 14 nA at that case.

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
switch is now L 1 um, and standby is back to 13 nA at that case.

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
