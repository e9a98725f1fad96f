* lialna model at ss_hot, written by the model bench: signoff sim signoff/lialna.toml model --corner ss_hot --samples 0
.model lialna_model lialna
+ lg_h=6.9e-09
+ ldeg_h=5.6e-10
+ lout_h=4e-09
+ q=10
+ f_q=2.44e+09
+ cdc=1.0606864e-11
+ r_feed=17989.067
+ clg=2.5648272e-13
+ cgs=2.6034333e-13
+ cgd=5.6595678e-15
+ c_gate_mid=3.2543332e-14
+ c_gate=2.4889828e-22
+ gm=0.067368142
+ c_trans=-5.5066373e-13
+ g2=0.23343063
+ g3=-0.12006444
+ gds=0.018194573
+ c_mid=2.5023771e-13
+ gm_cascode=0.025406458
+ g_cascode=0.00017870793
+ c_cascode=5.4434594e-14
+ c_source=2.5083227e-13
+ c_drain=1.9528051e-13
+ g_drain=3.0167112e-14
+ r_load=118.7109
+ c_tank=6.6978303e-13
+ c_out=9.0049413e-13
+ r_mixer=400.65641
+ c_mixer=2.7749429e-13
+ gd3=-0.0005152165
+ mixer=1
+ noise_v2=6.9999502e-19
