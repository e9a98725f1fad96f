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
+ r_load=99.771242
+ c_tank=5.9349525e-13
+ c_out=8.0095516e-13
+ r_mixer=624.70671
+ c_mixer=2.9828034e-13
+ gd3=-5.0420435e-05
+ mixer=1
+ noise_v2=4.5446951e-19
