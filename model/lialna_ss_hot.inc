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
+ r_load=118.75965
+ c_tank=7.1816035e-13
+ c_out=9.3089076e-13
+ r_mixer=400.65641
+ c_mixer=2.7749429e-13
+ gd3=-0.00047853518
+ mixer=1
+ mixer_noise_ratio=0.83243828
+ in2_gate=2.5214989e-24
+ in2_source=1.5159229e-21
+ in2_drain=1.5206827e-21
+ rho_gd_re=-0.086153769
+ rho_gd_im=0.4894333
+ rho_sd_re=-0.97447013
+ rho_sd_im=-0.1541865
+ rho_sg_re=-0.077209368
+ rho_sg_im=0.49006242
+ f_noise=2.44e+09
