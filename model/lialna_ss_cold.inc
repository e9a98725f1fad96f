* lialna model at ss_cold, written by the model bench: signoff sim signoff/lialna.toml model --corner ss_cold --samples 0
.model lialna_model lialna
+ lg_h=6.9e-09
+ ldeg_h=5.6e-10
+ lout_h=4e-09
+ q=10
+ f_q=2.44e+09
+ cdc=1.0606864e-11
+ r_feed=16485.066
+ clg=2.4860632e-13
+ cgs=2.6912727e-13
+ cgd=5.2243996e-15
+ c_gate_mid=4.1956876e-14
+ c_gate=5.5939019e-27
+ gm=0.062809933
+ c_trans=-4.2279457e-13
+ g2=0.32683407
+ g3=0.0214981
+ gds=0.018273454
+ c_mid=3.21756e-13
+ gm_cascode=0.034845899
+ g_cascode=0.00024917947
+ c_cascode=6.6278292e-14
+ c_source=2.4786729e-13
+ c_drain=1.9109827e-13
+ g_drain=1.994046e-05
+ r_load=110.54408
+ c_tank=7.1815035e-13
+ c_out=9.3079348e-13
+ r_mixer=510.97542
+ c_mixer=3.2540492e-13
+ gd3=-5.3960621e-05
+ mixer=1
+ mixer_noise_ratio=0.76029058
+ in2_gate=1.3868674e-24
+ in2_source=8.2821071e-22
+ in2_drain=8.3004661e-22
+ rho_gd_re=-0.074035137
+ rho_gd_im=0.45215125
+ rho_sd_re=-0.97722165
+ rho_sd_im=-0.14605223
+ rho_sg_re=-0.068318152
+ rho_sg_im=0.45250718
+ f_noise=2.44e+09
