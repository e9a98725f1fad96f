Design review
=============

The plan was reviewed before design work by reading the specification, the architecture and
the locked limits, working concrete cases by hand from the kit's model files. A second review
of the plan added two cases, a review of the as-built circuit before layout added T1 to T5, and
a review of the drawn core, the model and the package added U1 to U7, V1 to V5 and W1 to W5, a review
of the differential version's common-mode fix added X1, a review of the differential version,
the model and the drawn core's details added Y1 to Y12, a review of the plan's changes that
followed added Z1 to Z5, and a review of the documents added AA1. Y3 to Y11, Z4 and Z5 are not
closed yet and stand on signoff/pending.
Each finding is listed below with the fix and the test or run that covers it now. Figures quoted
here are from ``signoff run signoff/lialna.toml`` on the extracted core, from
``signoff run signoff/lna_core.toml`` for the drawn core alone, and from
``signoff run signoff/lialna_diff.toml`` on the schematic for the differential version.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With a heavy mixer load (1 pF IF MIM, 20 ohm switch) the switch and the MIMs, which the
       Rload/Rbias ratio does not track, give 3.2 to 4.1 dB of gain spread.
     - serious
     - Voltage-mode mixer load with 10 um switches and 0.3 pF IF MIMs; M1 widened so that Cgs
       builds most of the input capacitance; the mixer load was run alone at the four corners
       before the tank was sized. It measured 0.40 to 1.13 kohm, lower than planned, and Cout
       was kept at 0.8 pF to limit its effect.
     - gain row and gain_spread_db goal at every corner (0.33 dB); mixer load and tank tables in
       the sizing notes
   * - R2
     - Listing only the leaves below the core would keep the extracted core out of every bench,
       and kind models judges no DRC or LVS.
     - serious
     - lna_core is the listed cell, with its layout key, and signoff/lna_core.toml (kind analog)
       judges its DRC, LVS and extraction.
     - every row of signoff/lialna.toml on the extracted core, whose run names only lna_tank and
       ind_q10 as simulated from their netlists; drc, lvs, pex and gain_core of
       signoff/lna_core.toml
   * - R3
     - At L 0.15 um a drain-voltage difference acts as a gate offset. Unequal drains in the 1:K
       pair can remove the working point at ss_cold and 1.62 V, and an M1 drain that follows vdd
       moves M1's current by a fifth to a third over the supply range.
     - serious
     - Both sides of the pair are cascoded by the same device at vcas, and M1's replica is
       cascoded like M1, so its drain follows M1's drain. The pair drains match within 40 mV;
       M1's current moves 6 to 7% from 1.62 to 1.98 V.
     - startup and gain rows at every corner; startup_mismatch_ss_cold (10 samples at ss_cold);
       vdd sweep at -40, 27 and 125 C in the sizing notes
   * - R4
     - Leakage peaks at ff, 1.98 V and 125 C, which no corner held.
     - serious
     - The standby row runs at 125 C and 1.98 V at every corner; vcas and vbias are pulled to
       vss with en low.
     - standby row (8.4 nA worst, read before the leakage has settled)
   * - R5
     - mu at 0.1 GHz is about 1/abs(S22), so mu_min prints near 1.00 whatever happens above
       1 GHz.
     - minor
     - The sparam bench also prints mu_min_rf over 1 to 10 GHz with its frequency.
     - sparam bench at every corner
   * - R6
     - Cgs near 0.9 fF/um could not reach the planned Lg of 6 nH with the planned widths.
     - minor
     - M1 at 288 um, Cex near 100 fF, Lg 8.3 nH and Ldeg 0.49 nH, from the sizing runs.
     - nf and s11 rows; input-device table in the sizing notes
   * - R7
     - A bench dividing by the source's open-circuit voltage reads 6.02 dB low.
     - minor
     - Every gain is referred to the port's available voltage.
     - test of the gain measurement: port into 50 ohm reads 0.00 dB, into an open +6.02 dB
   * - S1
     - A mismatch sample whose bias never starts has a flat supply current, so settle_us is near
       zero and the start-up rows pass.
     - serious
     - The startup measurement fails any run whose final supply current is below 2.0 mA before
       it prints settle_us; the small-signal benches fail an operating point below the same
       floor.
     - tests of the measurement code with a dead and a working start-up record
   * - S2
     - A model whose output is linear omits the cascode's and the mixer switch's third-order
       terms, so the iip3 row can pass while the transistors miss it.
     - serious
     - The model takes an output third-order coefficient fitted from a large-signal run of core,
       tank and switch pair at each corner, and a transistor two-tone of the whole macro at the
       same tones is run beside the model's at every corner. At these levels the output term is
       small (it moved the model's IIP3 by 0.09 dB at tt on the first drawn core), and the model reads at most 0.93 dB
       above the transistors.
     - iip3 row (-1.81 dBm worst) and the project row model_iip3 at every corner
   * - T1
     - With M2's source on M1's drain diffusion, each island between an M1 and an M2 gate is its
       own net after extraction, and netgen merges MOS fingers only in parallel, so LVS fails.
     - serious
     - Every such island is contacted and strapped into the one net mid, and the replica stacks'
       islands into ref_drain, k_drain and cas_source. mid carries about 140 fF after extraction.
     - lvs of signoff/lna_core.toml (78 devices and 6 ports match)
   * - T2
     - The MIM bottom plates, which the kit's model lacks, put about 80 fF on the input and move
       the match from -20 to about -10 dB at the worst corner.
     - serious
     - Cdc is turned so that its bottom plates load lg, their estimate went into the wire loads
       before layout, and the match was retuned (Lg, Ldeg, Cex), then retuned once more on the
       extraction (Lg 7.1 nH, Ctank 0.58 pF), and to Lg 6.9 nH on the redrawn core. The resistor length needed no change: a body drawn
       at the schematic's l extracts at exactly l, checked with ``signoff extract`` on each unit.
     - s11, gain and nf rows on the extracted core; the before-and-after tables in the sizing
       notes
   * - T3
     - A model built from the stage's own parameters cannot hold 0.5 dB against the extracted
       core, whose inner nets are unreachable, and a model without a gate node misses the Miller
       current of Cgd.
     - serious
     - The model bench characterises the extracted lna_core as a whole at lg, deg and drain, on
       its own bias, and the model has a gate node with Cgs, Cgd and a gate-to-mid capacitance,
       a cascode node and a transcapacitance. Cdc, which the port runs cannot identify, is read
       from the extracted netlist. The gain is compared with a separate transistor .ac of the
       whole macro.
     - model_gain row at tt (0.18 dB); the model bench's parameter printout at each corner
   * - T4
     - Two of the three start-up entries (en tied to vdd during a slow supply ramp, en pulsed low
       and high) were neither run nor listed.
     - serious
     - The startup_modes bench ramps the supply over 100 us with en tied to it, then pulses en
       low for 2 us, and fails a run whose current after either entry is below the 2 mA floor.
     - rows startup_ramp, startup_pulse and startup_pulse_settle at every corner (3.70 mA and
       0.69 us worst)
   * - T5
     - The whole bench's forced 5 ps steps would take several minutes a corner on the extracted
       core.
     - minor
     - Breakpoint pairs every 40 ps, which keep the tone gain within 0.01 dB of the 5 ps run.
     - whole bench at every corner; a whole CI run on a clean clone took 10 min 6 s on 8 cores,
       most of it in the model and whole benches
   * - U1
     - Magic writes no sa, sb or sd, so every extracted finger runs at the model's reference
       stress. The replica and K fingers sat in short islands and M1's in 23 um rows, and with
       the drawn lengths the macro would have drawn 8.65 mA at tt (15.6 mW).
     - serious
     - The replica, K, sense and vcas fingers are drawn in rows of M1's length and island
       pattern with four dummy gates at each end, and the PMOS rows end in dummy fingers. The
       schematic carries each device's drawn sa, sb and sd (layout/diffusion.py), and
       signoff/lialna_lde.toml simulates it in place of the extraction, with a 'tool:' row on
       signoff/pending. It draws 5.076 mA at tt against 5.105 mA extracted.
     - rows power, gain, startup and supply_current of signoff/lialna_lde.toml
   * - U2
     - All of M1's gate bars hung from one 0.6 um met1 jumper, about 6.5 ohm in series at lg
       (estimated), which the model (rgatemod 0) and the extraction do not see.
     - serious
     - Pair heads with three rows of two licons, bars shared between rows, and a 1.5 um met1 to
       met4 spine fed at its middle: 1.85 ohm by the estimate in the sizing notes. The bars are
       fed from their left ends only, since a feed across the drain straps adds coupling that
       costs more than the resistance saves.
     - ``make parasitics`` (outside CI): gain 15.33 dB and NF 2.96 dB at the worst corners with
       the estimates in series
   * - U3
     - The source route added about 2.2 ohm and 40 pH to Ldeg (estimated).
     - serious
     - Stacked met2, met3 and met4 straps and a 6 um spine to the deg pin: 0.16 ohm of route,
       0.39 ohm with the island licons that the model's own source resistance does not hold,
       0.62 ohm with every licon.
     - the same run, also with 0.62 ohm at deg (15.16 dB and 3.01 dB worst)
   * - U4
     - With a 1 nH supply wire and 0.25 nH of shared ground, the macro's input turned
       negative-resistance near 1 GHz (mu -0.96, abs(S11) up to 1.9), through the resonance of
       the bypass with the supply wire.
     - serious
     - Ldeg returns through a ground pin of its own (vss_deg), and the bypass is one 5 pF unit
       across the supply and seven behind 7.6 ohm.
     - rows package_stability, package_s11 and package_gain of signoff/lialna.toml, at every
       corner with 0.5, 1 and 2 nH of supply wire
   * - U5
     - The bias current spread 15% (sigma) with mismatch, because I times Rbias is about 80 mV
       across a pair of 0.9 and 3.6 um2.
     - serious
     - A reference of 12 M1 fingers, 64 K fingers at a third of its current (an effective K of
       16), within the same 5.1 mA at tt.
     - row supply_spread (30 samples at tt, at most 6%)
   * - U6
     - Cdc's bottom plates loaded lg over untapped substrate, so their 76 fF returned through an
       unknown resistance.
     - serious
     - A tap sheet under the plates, ringed by taps and joined to vss on a rail of its own, and a
       closed tap ring around M1 and M2. lg carries 91 fF to vss with about 15 ohm of return.
     - nf row after the retune
   * - U7
     - M1's drain strips faced its gate bars, 5.6 fF from drain to gate.
     - minor
     - The vcas bars sit next to the diffusion, 1.9 fF from drain to gate.
     - gain row; the capacitance table in the sizing notes
   * - W2
     - ind_q10 fixes its loss at 2.44 GHz, so a Q 10 bondwire damps the supply resonance near
       1 GHz that the package bench looks for.
     - serious
     - The package bench's S-parameter copy takes wires of 0.15 ohm a nH, and its gain copy wires
       of Q 10.
     - package rows
   * - W3
     - Port 1 read against the chip's ground is wrong by the ground wire's drop.
     - serious
     - Each port is read across its own terminals: port 1 against the board's ground, port 2 and
       the mixer input against the chip's.
     - tests of the package reduction: with no wire inductance it gives the sparam bench's
       figures, and a 50 ohm resistor at the pad with 0.25 nH of ground reads its hand-computed
       S11
   * - W1
     - The differential version's common mode would repeat this macro's package instability at
       half the ground inductance, and a symmetric netlist would pass a gain-change row at any
       inductance.
     - serious
     - vss_cm returns through a pin of its own. The first core still oscillated in common mode
       (mu -0.68 with no wire on vss_cm), because both halves' returns share vss. The bias bypass
       now returns to vdd, and the whole supply bypass sits behind 15 ohm and returns to vss_cm.
       One input bondwire is 10% long in the package testbenches.
     - rows cm_stability and package_cm_stability at every corner and 72 package cases (least
       1.0001), package_gain_change (at most 0.45 dB) and package_ringing (at most 0.062)
   * - X1
     - The first fix of W1 held the common mode only with two vss pads (0.19 nH); with one pad
       of 0.25 nH mu fell to 0.983, and with 0.3 nH to 0.70.
     - serious
     - The supply bypass returns to vss_cm, which closes the common mode's supply current on the
       die. The design now holds with one pad of 0.25 nH; its edge is near 0.27 nH, so two pads
       are recommended.
     - package rows at one and two vss pads; mu from 1 GHz printed by the package testbench
       (1.0013 with one pad, 1.023 with two, ff_cold)
   * - Y1
     - lialna_diff's common mode turned negative-resistance once vss carried more than about
       0.27 nH: two 1 nH vss wires (0.5 nH) gave common-mode mu -0.20 and abs(Scc11) 1.028 at
       tt, and vss_cm tied to vss through 1 nH gave -0.44.
     - serious
     - The pads' capacitance and the lg loads return to vss_cm (an li1 shield under the Cdc
       plates and the lg leads, a shielded pad that the pin table requires), and an 80 ohm feed
       resistor between vdd and both tanks, which the differential mode does not see, damps the
       tied case. The Cdc units became cap_mim_m3_2 to keep lg's load at 76 fF.
     - package rows of the ground, supply and tied cases at every corner (common-mode mu at
       least 1.0019, abs(Scc11) at most 0.9970); the rejection printed by the package testbench
   * - Y2
     - The ideal-ground sparam testbench ties vss and vss_cm to one node, so its common-mode mu
       repeats the differential figure.
     - moderate
     - The common mode is judged only in the package testbench, where each ground pin has its
       wire. The sparam testbench no longer prints the common-mode figures, and its row left.
     - package rows package_cm_stability and package_cm_reflection, with _supply and _tied
   * - Y12
     - lialna's ground limit was given in prose only.
     - minor
     - ``make ground-sweep`` sweeps each ground pin of both versions at tt and the worst corners,
       outside CI, and the pin tables give each pin's largest wire with 0.25 nH on the other
       ground pin (lialna 0.3 nH on vss and 0.5 nH on vss_deg, lialna_diff 1.5 nH on vss and on
       vss_cm, 1 nH tied), and the pairs of wires that fail.
     - the recorded sweep in the sizing notes, section Ground sweep of both versions
   * - Z1
     - The Cdc shield is a p+ tap, which is the substrate and so vss; wired to cm it would short
       vss_cm to vss, and a pad's ESD diode also returns to the substrate.
     - serious
     - The schematic returns to cm only what a metal shield can move: the Cdc plates and the lg
       lead over an li1 sheet on cm, with the vss tap ring outside it (76 fF to cm, and 185 fF
       from the sheet to vss). The gate's poly loads stay on vss, which the trials showed
       enough. The pin table requires the pad's shield on vss_cm and at most 50 fF of ESD
       capacitance on vss.
     - package rows of lialna_diff on the schematic; on the extracted core once lna_core_diff is
       drawn (signoff/pending, lna_core_diff_layout)
   * - Z2
     - A resistance in the tanks' shared feed gives at most about 1.8 dB of common-mode
       rejection, so it cannot reach a 6 dB goal, and it sends more of the drains' common-mode
       current into Ctank and the mixers.
     - serious
     - The rejection is printed as a figure without a row. A tail resistor under cm gave up to
       2 dB more but did not hold the tied case and needs the replica to copy its drop, so it was
       not built. The tied cases reject 0.1 to 1.9 dB, the cases with their own wires 2.6 to
       13.0 dB.
     - cm_rejection_db printed by the package testbench at every case
   * - Z3
     - The package cases contradicted each other (one bondwire 10% or 20% long, 2 or 3 nH of
       supply wire), and a full cross product with the tied cases would waste runs.
     - minor
     - One list: one bondwire 20% long, 0.5, 1 and 3 nH of supply, three groups of rows (ground,
       supply and tied cases), 18 cases a corner.
     - the package rows
   * - AA1
     - Ground limits, swept beside 0.25 nH, failed together or beside a short return; standby
       was read before leakage settled.
     - moderate
     - The pin tables state each limit's condition and the failing pairs; standby states when
       it is read.
     - no test
   * - W4
     - The differential noise and gain referral is off by a factor of two.
     - serious
     - Gain and noise are referred to v(src_p) - v(src_n) and the 100 ohm source at 290 K, and
       the reductions fail unless the two sources are equal and opposite.
     - tests of the differential reductions: 2 x 50 ohm reads 0.00 dB of gain and
       10 log(1 + T/290) of noise figure, an open +6.02 dB, and a second source at AC 0, a
       swapped polarity or a factor of 2 on one side fails
   * - W5
     - Interleaving the halves' fingers joins deg_p and deg_n or breaks their stress match.
     - serious
     - The planned rows hold seven periods of each half with a grounded gate (xiso) between
       them, in ABBA order, and the schematic carries the planned sa and sb.
     - layout/diff_plan.py; the drawn core's LVS and its diffusion-length rows, which come with
       its layout (signoff/pending)
   * - V1
     - The model's gate has no DC path, so every model deck logs a singular matrix at the gate.
     - serious
     - Rfeed is in the model, read from the extracted netlist as Cdc is (15.0 kohm at tt), and
       the model bench fails any run whose log reports a singular matrix, failed stepping or a
       transient operating point. Rfeed's thermal noise is part of the core's gate noise
       current, which is measured with Rfeed in place.
     - tests of the log check and of reading Rfeed; every model run at every corner
   * - V2
     - The model's noise source is scaled until its noise figure equals the transistors' at
       2.44 GHz, so the two agree by construction.
     - serious
     - Each loss makes its thermal noise, the mixer's scaled by its measured ratio to 4kT Re(Y),
       and the core gets gate, source and drain noise currents with their correlations from a
       .noise run of the extracted core at its pins.
     - row model_nf at every corner (at most 0.028 dB over 2.40 to 2.48 GHz); tests of the
       port-noise reduction and of the compiled model's thermal noise
   * - V3
     - The core is fitted with deg at 0 V and drain at vdd, not at the macro's operating point.
     - serious
     - The bench solves the macro's operating point first and holds lg, deg and drain there.
       model_gain at tt went from 0.18 dB (model high) to 0.09 dB (model low).
     - row model_gain (0.09 dB)
   * - V4
     - No test runs the compiled model.
     - serious
     - A test compiles the model and compares its three-port admittances with the fit's
       description within 1e-7 of the largest entry. It found that OpenVAF dropped c_cascode
       written after the other terms. Tests with known answers cover g2 and the drain transfer.
     - tests/test_model.py; the planted slip in the g2 inversion, caught by model_iip3
       (3.1 to 4.1 dB)
   * - V5
     - An integrator gets no parameter set for any corner.
     - serious
     - model/lialna_CORNER.inc from the model bench (``make model-params``), the Verilog-A
       defaults at tt, the parameter mixer to leave the mixer load out, and an example deck in
       plain ngspice.
     - tests that read each committed file and run the example deck
