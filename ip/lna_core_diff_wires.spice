* Differential core wire loads, estimated
.subckt lna_core_diff_wires lg_p lg_n gate_p gate_n deg_p deg_n mid_p mid_n drain_p drain_n vbias vcas vdd vss cm

* Wire-load estimates for the undrawn core, dropped once it is extracted. Except at the input,
* each value comes from the Magic extraction of lna_core (signoff extract signoff/lna_core.toml
* lna_core, capacitance only). The finger array's loads are scaled by 56/96 fingers a half. The
* bias lines and the supply keep the single-ended values, since one bias and one bypass serve
* both halves as they served the one stage there.

* input, over a shield on cm
* The Cdc plates (cap_mim_m3_2, met4 bottom plate on lg) and the lg lead in met4 sit over an li1
* sheet on cm, ringed outside by the vss tap, so that their capacitance returns to the sources'
* node and not to the chip's ground. From Magic's met4-over-li1 values: 4 x 15.7 fF for the
* plates and 13 fF for the lead. The sheet itself faces the substrate with about 4,400 um2.
cwire_lg_p lg_p cm 76f $ wire-load estimate, plates and lead over the shield
cwire_lg_n lg_n cm 76f $ wire-load estimate, plates and lead over the shield
cwire_shield_p cm vss 185f $ wire-load estimate, li1 sheet to the substrate
cwire_shield_n cm vss 185f $ wire-load estimate, li1 sheet to the substrate

* gate bars and spine (lna_core: 48.5 fF to vss, 27.4 to vcas, 12.9 to deg, 4.3 to mid, 1.9 to drain)
cwire_gate_p gate_p vss 28.3f $ wire-load estimate
cwire_gate_n gate_n vss 28.3f $ wire-load estimate
cwire_gate_vcas_p gate_p vcas 16.0f $ wire-load estimate
cwire_gate_vcas_n gate_n vcas 16.0f $ wire-load estimate
cwire_gate_deg_p gate_p deg_p 7.5f $ wire-load estimate
cwire_gate_deg_n gate_n deg_n 7.5f $ wire-load estimate
cwire_gate_mid_p gate_p mid_p 2.5f $ wire-load estimate
cwire_gate_mid_n gate_n mid_n 2.5f $ wire-load estimate
cwire_gate_drain_p gate_p drain_p 1.1f $ wire-load estimate, bypasses the cascode
cwire_gate_drain_n gate_n drain_n 1.1f $ wire-load estimate, bypasses the cascode

* source straps (lna_core: 21.6 fF to vss, 66.5 to mid, 16.6 to drain, 11.0 to vcas)
cwire_deg_p deg_p vss 12.6f $ wire-load estimate
cwire_deg_n deg_n vss 12.6f $ wire-load estimate
cwire_deg_mid_p deg_p mid_p 38.8f $ wire-load estimate
cwire_deg_mid_n deg_n mid_n 38.8f $ wire-load estimate
cwire_deg_drain_p deg_p drain_p 9.7f $ wire-load estimate
cwire_deg_drain_n deg_n drain_n 9.7f $ wire-load estimate
cwire_deg_vcas_p deg_p vcas 6.4f $ wire-load estimate
cwire_deg_vcas_n deg_n vcas 6.4f $ wire-load estimate

* cascode node (lna_core: 62.2 fF to drain, 9.1 to vcas, 1.1 to vss)
cwire_mid_drain_p mid_p drain_p 36.3f $ wire-load estimate
cwire_mid_drain_n mid_n drain_n 36.3f $ wire-load estimate
cwire_mid_vcas_p mid_p vcas 5.3f $ wire-load estimate
cwire_mid_vcas_n mid_n vcas 5.3f $ wire-load estimate
cwire_mid_p mid_p vss 0.6f $ wire-load estimate
cwire_mid_n mid_n vss 0.6f $ wire-load estimate

* drain straps and lead (lna_core: 13.6 fF to vss, 12.2 to vcas, 1.3 to vbias)
cwire_drain_p drain_p vss 7.9f $ wire-load estimate
cwire_drain_n drain_n vss 7.9f $ wire-load estimate
cwire_drain_vcas_p drain_p vcas 7.1f $ wire-load estimate
cwire_drain_vcas_n drain_n vcas 7.1f $ wire-load estimate
cwire_drain_vbias_p drain_p vbias 0.8f $ wire-load estimate
cwire_drain_vbias_n drain_n vbias 0.8f $ wire-load estimate

* bias lines, with the bypass bottom plates (lna_core values)
cwire_vbias vbias vss 283f $ wire-load estimate
cwire_vbias_vdd vbias vdd 66f $ wire-load estimate
cwire_vbias_vcas vbias vcas 27f $ wire-load estimate
cwire_vcas vcas vss 279f $ wire-load estimate
cwire_vcas_vdd vcas vdd 18f $ wire-load estimate

* supply (lna_core value)
cwire_supply vdd vss 449f $ wire-load estimate
.ends lna_core_diff_wires
