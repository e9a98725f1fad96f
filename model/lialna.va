// lialna behavioural model

`include "disciplines.vams"
`include "constants.vams"

// The model carries the signal alone, with no bias, so every node sits at 0 V DC. It stands for
// the macro from rf_in to the mixer input. Two instances of the differential version join at
// vss_deg, so it is a pin of its own.
module lialna(rf_in, rf_out, vss, vss_deg);
    inout rf_in, rf_out, vss, vss_deg;
    electrical rf_in, rf_out, vss, vss_deg;
    electrical noisy, lg_end, lg, gate, source, deg_end, mid, drain, out_end;

    // The defaults are the tt set of model/lialna_tt.inc.

    // coils, as in the top level, each with series loss for Q at f_q
    (* type="instance" *) parameter real lg_h = 6.9e-9 from (0:inf);
    (* type="instance" *) parameter real ldeg_h = 5.6e-10 from (0:inf);
    (* type="instance" *) parameter real lout_h = 4e-9 from (0:inf);
    (* type="instance" *) parameter real q = 10 from (0:inf);
    (* type="instance" *) parameter real f_q = 2.44e9 from (0:inf);

    // core, as seen at lg, deg and drain
    (* type="instance" *) parameter real cdc = 9.498e-12 from (0:inf);
    (* type="instance" *) parameter real r_feed = 1.502e4 from (0:inf);
    (* type="instance" *) parameter real clg = 2.599e-13 from [0:inf);
    (* type="instance" *) parameter real cgs = 2.593e-13 from [0:inf);
    (* type="instance" *) parameter real cgd = 5.754e-15 from [0:inf);
    (* type="instance" *) parameter real c_gate_mid = 3.258e-14 from [0:inf);
    (* type="instance" *) parameter real c_gate = 1.28e-92 from [0:inf);
    (* type="instance" *) parameter real gm = 0.08;
    (* type="instance" *) parameter real c_trans = -5.253e-13;
    (* type="instance" *) parameter real g2 = 0.309;
    (* type="instance" *) parameter real g3 = -0.1351;
    (* type="instance" *) parameter real gds = 0.02142 from [0:inf);
    (* type="instance" *) parameter real c_mid = 2.301e-13 from [0:inf);
    (* type="instance" *) parameter real gm_cascode = 0.0299 from (0:inf);
    (* type="instance" *) parameter real g_cascode = 0.000316 from [0:inf);
    (* type="instance" *) parameter real c_cascode = 5.566e-14 from [0:inf);
    (* type="instance" *) parameter real c_source = 2.245e-13 from [0:inf);
    (* type="instance" *) parameter real c_drain = 1.81e-13 from [0:inf);
    (* type="instance" *) parameter real g_drain = 3.383e-15 from [0:inf);

    // tank and mixer load
    (* type="instance" *) parameter real r_load = 99.77 from (0:inf);
    (* type="instance" *) parameter real c_tank = 5.935e-13 from [0:inf);
    (* type="instance" *) parameter real c_out = 8.01e-13 from (0:inf);
    (* type="instance" *) parameter real r_mixer = 624.7 from (0:inf);
    (* type="instance" *) parameter real c_mixer = 2.983e-13 from [0:inf);
    (* type="instance" *) parameter real gd3 = -5.042e-5;
    (* type="instance" *) parameter integer mixer = 1 from [0:1];

    // input-referred noise, V^2/Hz in series with rf_in
    (* type="instance" *) parameter real noise_v2 = 0 from [0:inf);

    real coil_rg, coil_rdeg, coil_rout, v;

    branch (noisy, lg_end) lg_coil;
    branch (source, deg_end) ldeg_coil;
    branch (drain, out_end) lout_coil;

    analog begin
        // input-referred noise
        V(rf_in, noisy) <+ white_noise(noise_v2, "input");

        // Lg, Ldeg and Lout with their series loss
        coil_rg = `M_TWO_PI * f_q * lg_h / q;
        coil_rdeg = `M_TWO_PI * f_q * ldeg_h / q;
        coil_rout = `M_TWO_PI * f_q * lout_h / q;
        V(lg_coil) <+ lg_h * ddt(I(lg_coil));
        I(lg_end, lg) <+ V(lg_end, lg) / coil_rg;
        V(ldeg_coil) <+ ldeg_h * ddt(I(ldeg_coil));
        I(deg_end, vss_deg) <+ V(deg_end, vss_deg) / coil_rdeg;
        V(lout_coil) <+ lout_h * ddt(I(lout_coil));
        I(out_end, vss) <+ V(out_end, vss) / coil_rout;

        // input network of the core
        I(lg, gate) <+ cdc * ddt(V(lg, gate));
        I(lg, vss) <+ clg * ddt(V(lg, vss));
        I(gate, source) <+ cgs * ddt(V(gate, source));
        I(gate, drain) <+ cgd * ddt(V(gate, drain));
        I(gate, mid) <+ c_gate_mid * ddt(V(gate, mid));
        I(gate, vss) <+ c_gate * ddt(V(gate, vss));

        // Rfeed to vbias, which is AC ground, and its thermal noise
        I(gate, vss) <+ V(gate, vss) / r_feed;
        I(gate, vss) <+ white_noise(4 * `P_K * $temperature / r_feed, "rfeed");

        // input device
        v = V(gate, source);
        I(mid, source) <+ gm * v + c_trans * ddt(v) + g2 * v * v + g3 * v * v * v + gds * V(mid, source);
        I(mid, vss) <+ c_mid * ddt(V(mid, vss));
        I(source, vss) <+ c_source * ddt(V(source, vss));

        // cascode, its gate at AC ground
        // Keep c_cascode inside ddt(). Written as c_cascode * ddt(V(drain, mid)) after the other
        // terms, it was compiled to nothing by OpenVAF.
        I(drain, mid) <+ -gm_cascode * V(mid, vss) + g_cascode * V(drain, mid) + ddt(c_cascode * V(drain, mid));

        // drain node: core, tank and the output third-order term
        I(drain, vss) <+ c_drain * ddt(V(drain, vss)) + g_drain * V(drain, vss);
        I(drain, vss) <+ V(drain, vss) / r_load + c_tank * ddt(V(drain, vss));
        // A positive gd3 draws more current as the swing grows, which compresses the output.
        I(drain, vss) <+ gd3 * V(drain, vss) * V(drain, vss) * V(drain, vss);

        // coupling capacitor and mixer load
        // Set mixer to 0 when your own mixer loads rf_out.
        I(drain, rf_out) <+ c_out * ddt(V(drain, rf_out));
        I(rf_out, vss) <+ mixer * (V(rf_out, vss) / r_mixer + c_mixer * ddt(V(rf_out, vss)));
    end
endmodule
