* lialna model at ff_cold, written by the model bench: signoff sim signoff/lialna.toml model --corner ff_cold --samples 0
.model lialna_model lialna
+ lg_h=6.9e-09
+ ldeg_h=5.6e-10
+ lout_h=4e-09
+ q=10
+ f_q=2.44e+09
+ cdc=8.4466869e-12
+ r_feed=12542.741
+ clg=2.5246634e-13
+ cgs=2.5995571e-13
+ cgd=5.5664798e-15
+ c_gate_mid=4.4099183e-14
+ c_gate=3.0485823e-21
+ gm=0.078682566
+ c_trans=-3.1715057e-13
+ g2=0.3198279
+ g3=-0.12331246
+ gds=0.020694735
+ c_mid=2.7454358e-13
+ gm_cascode=0.050461834
+ g_cascode=0.00070274167
+ c_cascode=8.183475e-14
+ c_source=2.1714473e-13
+ c_drain=1.6520408e-13
+ g_drain=3.2389958e-05
+ r_load=83.704088
+ c_tank=5.7047092e-13
+ c_out=7.3586939e-13
+ r_mixer=1133.469
+ c_mixer=2.8447819e-13
+ gd3=4.2297063e-05
+ mixer=1
+ mixer_noise_ratio=0.59196031
+ in2_gate=1.4845008e-24
+ in2_source=1.07377e-21
+ in2_drain=1.0766886e-21
+ rho_gd_re=-0.043152453
+ rho_gd_im=0.36797853
+ rho_sd_re=-0.99094719
+ rho_sd_im=-0.088110579
+ rho_sg_re=-0.033439455
+ rho_sg_im=0.36833771
+ f_noise=2.44e+09
