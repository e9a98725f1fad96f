* lialna model at tt, written by the model bench: signoff sim signoff/lialna.toml model --corner tt --samples 0
.model lialna_model lialna
+ lg_h=6.9e-09
+ ldeg_h=5.6e-10
+ lout_h=4e-09
+ q=10
+ f_q=2.44e+09
+ cdc=9.497515e-12
+ r_feed=15017.534
+ clg=2.5988299e-13
+ cgs=2.5926129e-13
+ cgd=5.7540395e-15
+ c_gate_mid=3.2583007e-14
+ c_gate=1.2804887e-92
+ gm=0.079999871
+ c_trans=-5.2530217e-13
+ g2=0.30904903
+ g3=-0.13511516
+ gds=0.021418098
+ c_mid=2.3012936e-13
+ gm_cascode=0.029903182
+ g_cascode=0.00031601681
+ c_cascode=5.5656039e-14
+ c_source=2.2447598e-13
+ c_drain=1.8099986e-13
+ g_drain=3.3831374e-15
+ r_load=99.794141
+ c_tank=6.4180994e-13
+ c_out=8.3142446e-13
+ r_mixer=624.70671
+ c_mixer=2.9828034e-13
+ gd3=-1.0552846e-05
+ mixer=1
+ mixer_noise_ratio=0.78500156
+ in2_gate=1.8721341e-24
+ in2_source=1.251195e-21
+ in2_drain=1.2535843e-21
+ rho_gd_re=-0.060489474
+ rho_gd_im=0.43956004
+ rho_sd_re=-0.98435948
+ rho_sd_im=-0.12073815
+ rho_sg_re=-0.054448058
+ rho_sg_im=0.4398957
+ f_noise=2.44e+09
