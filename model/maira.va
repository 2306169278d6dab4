// ============================================================================
// maira.va              MAIRA behavioural model, gain law and poles
// ============================================================================
`include "constants.vams"
`include "disciplines.vams"

module maira(vdd, vss, inp, inn, outp, outn, vctrl, iref, en,
             s0, s1, s2, s3, s4, s5, s6, s7, s8, s9, s10, s11, s12, s13, s14, s15);
    inout vdd, vss, inp, inn, outp, outn, vctrl, iref, en;
    inout s0, s1, s2, s3, s4, s5, s6, s7, s8, s9, s10, s11, s12, s13, s14, s15;
    electrical vdd, vss, inp, inn, outp, outn, vctrl, iref, en;
    electrical s0, s1, s2, s3, s4, s5, s6, s7, s8, s9, s10, s11, s12, s13, s14, s15;

    // common source of the steering pair, normalised to 2 n UT, and of the
    // p and n pairs with their laws shifted apart
    electrical common, common_p, common_n;
    // transconductor output, TI output, differential output
    electrical vtc, vti, vod;

    // control network
    parameter real gc_supply   = 0.15    from [0:1];
    parameter real gc_ctrl     = 0.7     from [0:1];
    parameter real st_supply   = 0.5     from [0:1];
    parameter real ctrl_level  = 0.5     from [0:1];
    parameter real rctrl       = 2.7e6   from (0:inf);

    // gain code DAC
    parameter real r_gate      = 10e3    from [0:inf);
    parameter real r_string    = 2.33e6  from (0:inf);
    parameter real r_tap       = 10e3    from [0:inf);
    parameter real tap0        = 0.27    from (0:1);
    parameter real tap1        = 0.29    from (0:1);
    parameter real tap2        = 0.31    from (0:1);
    parameter real tap3        = 0.33    from (0:1);
    parameter real tap4        = 0.35    from (0:1);
    parameter real tap5        = 0.37    from (0:1);
    parameter real tap6        = 0.39    from (0:1);
    parameter real tap7        = 0.41    from (0:1);
    parameter real tap8        = 0.43    from (0:1);
    parameter real tap9        = 0.45    from (0:1);
    parameter real tap10       = 0.47    from (0:1);
    parameter real tap11       = 0.49    from (0:1);
    parameter real tap12       = 0.51    from (0:1);
    parameter real tap13       = 0.53    from (0:1);
    parameter real tap14       = 0.55    from (0:1);
    parameter real tap15       = 0.57    from (0:1);

    // steering pair, EKV
    parameter real alpha_max   = 0.93    from (0:1];
    parameter real nut         = 0.031   from (0:inf);
    parameter real ic0         = 0.05    from (0:inf);
    parameter real x0          = 0.0;

    // transconductor and transresistance
    parameter real r           = 19.6e3  from (0:inf);
    parameter real rf          = 1.315e6 from (0:inf);
    parameter real ti_gain     = 22      from (0:inf);
    parameter real g_mid       = 1.1e-6  from [0:inf);
    parameter real g_on        = 0.2e-6  from [0:inf);

    // poles
    parameter real pole_hz     = 210e3   from (0:inf);
    parameter real ti_pole2_hz = 4e6     from (0:inf);
    parameter real tc_pole_hz  = 900e3   from (0:inf);

    // offsets
    parameter real vos         = 0.0;
    parameter real voff        = 0.0;
    parameter real shift       = 0.0;
    parameter real kio         = 3.4e-6  from (0:inf);

    // output level, supply
    parameter real vcm         = 0.6     from (0:inf);
    parameter real rout        = 100     from (0:inf);
    parameter real idd         = 32e-6   from [0:inf);
    parameter real viref       = 0.5     from (0:inf);
    parameter real iref_nom    = 1e-6    from (0:inf);

    real vsupply, logic, code_mode, closed, fraction, source, rsource, vc;
    real vgc, vsteer, d, u1, u2, f1, f2, share, alpha, load, gain;
    real ds, fp1, fp2, fn1, fn2, share_p, share_n, vshift;

    analog function real softplus;
        input u;
        real u;
        softplus = (u > 40.0) ? u : ln(1.0 + exp(u));
    endfunction

    analog begin
        vsupply = V(vdd, vss);

        // gain code DAC
        // vc is the loaded source that drives the vgc network: the vctrl pin
        // through the pin gate, or the closed tap of the string with its own
        // resistance and that of its gate. With no tap closed in code mode vc
        // sits at the network's own level.
        logic     = 0.5 * vsupply;
        code_mode = (V(en, vss) > logic) ? 1.0 : 0.0;
        closed    = 0.0;
        fraction  = 0.0;
        if (V(s0, vss) > logic) begin closed = closed + 1; fraction = fraction + tap0; end
        if (V(s1, vss) > logic) begin closed = closed + 1; fraction = fraction + tap1; end
        if (V(s2, vss) > logic) begin closed = closed + 1; fraction = fraction + tap2; end
        if (V(s3, vss) > logic) begin closed = closed + 1; fraction = fraction + tap3; end
        if (V(s4, vss) > logic) begin closed = closed + 1; fraction = fraction + tap4; end
        if (V(s5, vss) > logic) begin closed = closed + 1; fraction = fraction + tap5; end
        if (V(s6, vss) > logic) begin closed = closed + 1; fraction = fraction + tap6; end
        if (V(s7, vss) > logic) begin closed = closed + 1; fraction = fraction + tap7; end
        if (V(s8, vss) > logic) begin closed = closed + 1; fraction = fraction + tap8; end
        if (V(s9, vss) > logic) begin closed = closed + 1; fraction = fraction + tap9; end
        if (V(s10, vss) > logic) begin closed = closed + 1; fraction = fraction + tap10; end
        if (V(s11, vss) > logic) begin closed = closed + 1; fraction = fraction + tap11; end
        if (V(s12, vss) > logic) begin closed = closed + 1; fraction = fraction + tap12; end
        if (V(s13, vss) > logic) begin closed = closed + 1; fraction = fraction + tap13; end
        if (V(s14, vss) > logic) begin closed = closed + 1; fraction = fraction + tap14; end
        if (V(s15, vss) > logic) begin closed = closed + 1; fraction = fraction + tap15; end
        if (code_mode > 0.5) begin
            if (closed > 0.5) begin
                fraction = fraction / closed;
                source   = fraction * vsupply;
                rsource  = r_string * fraction * (1.0 - fraction) + r_tap;
                vc = (source * rctrl + ctrl_level * vsupply * rsource) / (rctrl + rsource);
            end else begin
                vc = ctrl_level * vsupply;
            end
        end else begin
            vc = (V(vctrl, vss) * rctrl + ctrl_level * vsupply * r_gate) / (rctrl + r_gate);
        end
        I(vctrl, vss) <+ (1.0 - code_mode) * (V(vctrl, vss) - ctrl_level * vsupply) / (rctrl + r_gate);

        // control network
        vgc    = gc_supply * vsupply + gc_ctrl * vc;
        vsteer = st_supply * vsupply;

        // steering pair
        // The common source settles where the two EKV currents add up to
        // the tail, so that both tails of the law hold.
        d  = (vgc - vsteer - x0) / (2.0 * nut);
        u1 = V(common) + d / 2.0;
        u2 = V(common) - d / 2.0;
        f1 = pow(softplus(u1), 2);
        f2 = pow(softplus(u2), 2);
        I(common) <+ 1e-6 * (f1 + f2 - 2.0 * ic0);
        share = f1 / (f1 + f2);
        alpha = alpha_max * share;

        // steering shift
        // A threshold step between the devices of one pair moves its law
        // along vgc. The p pair sits shift/2 ahead and the n pair shift/2
        // behind, and the steered DC K I0 differs between the TI inputs.
        ds  = shift / (4.0 * nut);
        fp1 = pow(softplus(V(common_p) + (d + ds) / 2.0), 2);
        fp2 = pow(softplus(V(common_p) - (d + ds) / 2.0), 2);
        fn1 = pow(softplus(V(common_n) + (d - ds) / 2.0), 2);
        fn2 = pow(softplus(V(common_n) - (d - ds) / 2.0), 2);
        I(common_p) <+ 1e-6 * (fp1 + fp2 - 2.0 * ic0);
        I(common_n) <+ 1e-6 * (fn1 + fn2 - 2.0 * ic0);
        share_p = fp1 / (fp1 + fp2);
        share_n = fn1 / (fn1 + fn2);

        // transconductor pole
        I(vtc) <+ V(vtc) - V(inp, inn) - vos;
        I(vtc) <+ ddt(V(vtc)) / (2.0 * `M_PI * tc_pole_hz);

        // gain and TI poles
        // The steering drain loads the TI input most near balance, where the
        // conducting device is degenerated by the other one.
        load = 4.0 * g_mid * share * (1.0 - share) + g_on * share;
        gain = 2.0 * alpha * rf / r * ti_gain / (1.0 + ti_gain + load * rf);
        vshift = kio * alpha_max * (share_p - share_n) * rf * ti_gain / (1.0 + ti_gain + load * rf);
        I(vti) <+ V(vti) - gain * V(vtc);
        I(vti) <+ ddt(V(vti)) / (2.0 * `M_PI * pole_hz);
        I(vod) <+ V(vod) - V(vti) - voff - vshift;
        I(vod) <+ ddt(V(vod)) / (2.0 * `M_PI * ti_pole2_hz);

        // outputs
        I(outp, vss) <+ (V(outp, vss) - vcm - V(vod) / 2.0) / rout;
        I(outn, vss) <+ (V(outn, vss) - vcm + V(vod) / 2.0) / rout;

        // supply and reference
        I(vdd, vss)  <+ idd;
        I(iref, vss) <+ iref_nom * V(iref, vss) / viref;
    end
endmodule
