// lialna behavioural model

`include "disciplines.vams"
`include "constants.vams"

// The model carries the signal alone, with no bias, so every node sits at 0 V DC. It stands for
// the macro from rf_in to the mixer input. Two instances of the differential version join at
// vss_deg, so it is a pin of its own.
module lialna(rf_in, rf_out, vss, vss_deg);
    inout rf_in, rf_out, vss, vss_deg;
    electrical rf_in, rf_out, vss, vss_deg;
    electrical lg_end, lg, gate, source, deg_end, mid, drain, out_end;
    electrical unit_drain, unit_gate, unit_source;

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
    (* type="instance" *) parameter real r_load = 99.79 from (0:inf);
    (* type="instance" *) parameter real c_tank = 6.418e-13 from [0:inf);
    (* type="instance" *) parameter real c_out = 8.314e-13 from (0:inf);
    (* type="instance" *) parameter real r_mixer = 624.7 from (0:inf);
    (* type="instance" *) parameter real c_mixer = 2.983e-13 from [0:inf);
    (* type="instance" *) parameter real gd3 = -1.055e-5;
    (* type="instance" *) parameter integer mixer = 1 from [0:1];

    // mixer's noise over the thermal noise of r_mixer
    (* type="instance" *) parameter real mixer_noise_ratio = 0.785 from [0:inf);

    // core noise currents from gate, source and drain to vss, A^2/Hz, and their correlations
    // The correlations hold at f_noise. Their imaginary parts scale with frequency.
    (* type="instance" *) parameter real in2_gate = 1.872e-24 from [0:inf);
    (* type="instance" *) parameter real in2_source = 1.251e-21 from [0:inf);
    (* type="instance" *) parameter real in2_drain = 1.254e-21 from [0:inf);
    (* type="instance" *) parameter real rho_gd_re = -0.06049 from [-1:1];
    (* type="instance" *) parameter real rho_gd_im = 0.4396 from [-1:1];
    (* type="instance" *) parameter real rho_sd_re = -0.9844 from [-1:1];
    (* type="instance" *) parameter real rho_sd_im = -0.1207 from [-1:1];
    (* type="instance" *) parameter real rho_sg_re = -0.05445 from [-1:1];
    (* type="instance" *) parameter real rho_sg_im = 0.4399 from [-1:1];
    (* type="instance" *) parameter real f_noise = 2.44e9 from (0:inf);

    real coil_rg, coil_rdeg, coil_rout, v, thermal;
    real gate_rest, gate_free, source_re, source_im, source_free, quadrature;

    branch (rf_in, lg_end) lg_coil;
    branch (source, deg_end) ldeg_coil;
    branch (drain, out_end) lout_coil;

    analog begin
        // factor the core's noise correlations, drain first
        // A ddt term scaled by 1/(2 pi f_noise) gives each imaginary part.
        gate_rest = 1 - rho_gd_re * rho_gd_re - rho_gd_im * rho_gd_im;
        gate_free = sqrt(max(gate_rest, 0));
        source_re = 0;
        source_im = 0;
        if (gate_free > 0) begin
            source_re = (rho_sg_re - rho_sd_re * rho_gd_re - rho_sd_im * rho_gd_im) / gate_free;
            source_im = (rho_sg_im - rho_sd_im * rho_gd_re + rho_sd_re * rho_gd_im) / gate_free;
        end
        source_free = sqrt(max(1 - rho_sd_re * rho_sd_re - rho_sd_im * rho_sd_im
            - source_re * source_re - source_im * source_im, 0));
        quadrature = 1 / (`M_TWO_PI * f_noise);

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

        // Rfeed to vbias, which is AC ground
        // Its thermal noise is part of the core's gate noise current below, which the bench reads
        // from the core with Rfeed in place, so it gets no source of its own here.
        I(gate, vss) <+ V(gate, vss) / r_feed;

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

        // thermal noise of the losses
        thermal = 4 * `P_K * $temperature;
        I(lg_end, lg) <+ white_noise(thermal / coil_rg, "lg_loss");
        I(deg_end, vss_deg) <+ white_noise(thermal / coil_rdeg, "ldeg_loss");
        I(out_end, vss) <+ white_noise(thermal / coil_rout, "lout_loss");
        I(drain, vss) <+ white_noise(thermal / r_load, "load");
        I(rf_out, vss) <+ white_noise(mixer * mixer_noise_ratio * thermal / r_mixer, "mixer");

        // three unit noise voltages, 1 V^2/Hz each, on 1 S to vss
        I(unit_drain, vss) <+ V(unit_drain, vss) + white_noise(1, "core_drain");
        I(unit_gate, vss) <+ V(unit_gate, vss) + white_noise(1, "core_gate");
        I(unit_source, vss) <+ V(unit_source, vss) + white_noise(1, "core_source");

        // core noise currents
        I(drain, vss) <+ sqrt(in2_drain) * V(unit_drain, vss);
        I(gate, vss) <+ sqrt(in2_gate) * (rho_gd_re * V(unit_drain, vss)
            + ddt(rho_gd_im * quadrature * V(unit_drain, vss)) + gate_free * V(unit_gate, vss));
        I(source, vss) <+ sqrt(in2_source) * (rho_sd_re * V(unit_drain, vss)
            + ddt(rho_sd_im * quadrature * V(unit_drain, vss))
            + source_re * V(unit_gate, vss) + ddt(source_im * quadrature * V(unit_gate, vss))
            + source_free * V(unit_source, vss));
    end
endmodule
