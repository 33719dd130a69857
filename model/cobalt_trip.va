// ---------------------------------------------------------------------------
// cobalt_trip.va: behavioural model of the thermal-shutdown macro
// ---------------------------------------------------------------------------

`include "disciplines.vams"
`include "constants.vams"

module cobalt_trip_model(VDD, VSS, VREF, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, TEST, OTS, TDIE);
    inout VDD, VSS, VREF, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, TEST, OTS, TDIE;
    electrical VDD, VSS, VREF, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, TEST, OTS, TDIE;
    electrical state;

    // Defaults are the fit at tt, 3.3 V on the extracted core (model bench).
    // A deck should carry the card that the model bench prints for its corner.

    // sense device, VBE at I_load
    parameter real t_ref    = 150.0     from [-50:200];     // C, fit centre
    parameter real vbe_ref  = 0.45649   from (0:1.2);       // V, VBE at t_ref
    parameter real vg       = 0.9054    from (0.5:1.6);     // V, extrapolated band gap
    parameter real eta      = 6.553     from [-10:10];      // curvature of VBE(T)

    // V-to-I converter and mirror
    parameter real g1       = 1.6223e-6 from (0:1e-3);      // S, I1 per volt of VREF at t_ref
    parameter real tc_g1    = -246e-6   from [-0.01:0.01];  // 1/K
    parameter real ib_ratio = 0.00253   from [0:1);         // sense base current over I1 at the trip

    // string, at t_ref with the switches closed
    parameter real r16      = 235.00e3  from (0:1e7);       // Ohm, code 16, HYS high, TEST low
    parameter real r_lsb    = 1026.2    from (0:1e6);       // Ohm, one code
    parameter real r_hys    = 16.446e3  from [0:1e6];       // Ohm, R2
    parameter real r_test   = 20.977e3  from [0:1e6];       // Ohm, test segment
    parameter real tc_r     = 259e-6    from [-0.01:0.01];  // 1/K
    parameter real tc2_r    = 0.386e-6  from [-1e-4:1e-4];  // 1/K2

    // die offset, the yield sweep's own draw
    parameter real dvbe     = 0.0;                          // V, added to VBE
    parameter real k_hys    = 1.0       from (0:10);        // scale of R2
    parameter real k_test   = 1.0       from (0:10);        // scale of the test segment

    // bistable state
    // V_w is kept near the transistors' own input window. They resolve the
    // test-mode trip to 0.5 mC without OTS ever stopping mid-level, and a
    // 30 uV width left 6% of the dice undecided at the trim insertion.
    parameter real v_w      = 1e-6      from (0:30e-6];     // V, logistic width
    parameter real tau      = 1e-6      from (0:1);         // s
    parameter real r_out    = 1e3       from (0:1e9);       // Ohm, OTS source resistance
    parameter real v_logic  = 0.02      from (0:1);         // V, width of a trim pin's decode
    parameter real idd      = 8.5e-6    from [0:1e-3];      // A, supply current

    real t_die, t_k, t_r, vt, vbe, i1, i_net, ib, stretch;
    real b4, b3, b2, b1, b0, test, code, r_low;
    real vb, dv, a, fold, vdd, s, z, target, drive, rise;

    // smooth decode of a static CMOS level
    analog function real high;
        input level, supply, width;
        real level, supply, width;
        high = 0.5 * (1.0 + tanh((level - 0.5 * supply) / (2.0 * width)));
    endfunction

    analog begin
        vdd   = max(V(VDD, VSS), 0.1);
        t_die = V(TDIE, VSS);

        // VBE(T) = VG - (T/Tr)(VG - VBE(Tr)) - eta Vt ln(T/Tr)
        t_k = t_die + `P_CELSIUS0;
        t_r = t_ref + `P_CELSIUS0;
        vt  = `P_K * t_k / `P_Q;
        vbe = vg - (t_k / t_r) * (vg - vbe_ref) - eta * vt * ln(t_k / t_r) + dvbe;

        // I1 = VREF / R_vi, less the sense base current that the string loses
        i1    = V(VREF, VSS) * g1 * (1.0 + tc_g1 * (t_die - t_ref));
        ib    = i1 * ib_ratio;
        i_net = i1 - ib;

        // trim pins and TEST
        b4   = high(V(TRIM4, VSS), vdd, v_logic);
        b3   = high(V(TRIM3, VSS), vdd, v_logic);
        b2   = high(V(TRIM2, VSS), vdd, v_logic);
        b1   = high(V(TRIM1, VSS), vdd, v_logic);
        b0   = high(V(TRIM0, VSS), vdd, v_logic);
        test = high(V(TEST, VSS), vdd, v_logic);
        code = 16.0 * b4 + 8.0 * b3 + 4.0 * b2 + 2.0 * b1 + b0;

        // VB(code, TEST) and the hysteresis step
        // A closed trim switch shorts its segment, so VB falls as the code
        // rises. TEST opens the test segment and holds R2 shorted.
        rise    = t_die - t_ref;
        stretch = 1.0 + tc_r * rise + tc2_r * rise * rise;
        r_low   = (r16 - (code - 16.0) * r_lsb + test * k_test * r_test) * stretch;
        vb      = i_net * r_low;
        dv      = (1.0 - test) * i_net * k_hys * r_hys * stretch;

        // fold offset
        // A lone state leaves its branch V_w (1 + ln(dV/V_w)) beyond VB = VBE.
        // Shifting each branch back by that much puts the trip at VB = VBE and
        // the release at VB + dV = VBE. The shift fades to zero without
        // hysteresis (test mode), where there is no fold.
        a    = dv / v_w;
        fold = ln(1.0 + `M_E * (a + 2.0 * ln(1.0 + `M_E * a)));

        // tau ds/dt = L((VB + s dV - VBE) / V_w) - s, s held on node state
        s      = V(state);
        z      = (vb + s * dv - vbe) / v_w + (2.0 * s - 1.0) * fold;
        target = 0.5 * (1.0 + tanh(0.5 * z));

        // The operating point that starts a transient takes s from OTS, which
        // a .ic holds there, and OTS carries the comparison meanwhile. After
        // time zero s reads nothing from OTS, so a load on OTS cannot move it.
        // ngspice raises its "ic" flag only at the first time point, so the
        // operating point is found as a transient at time zero.
        if (analysis("tran") && $abstime == 0.0) begin
            I(state) <+ V(state) - V(OTS, VSS) / vdd;
            drive = target;
        end else begin
            I(state) <+ V(state) - target;
            drive = s;
        end
        I(state) <+ ddt(tau * V(state));

        // OTS = VDD s through r_out
        I(OTS, VSS) <+ (V(OTS, VSS) - vdd * drive) / r_out;

        // supply
        I(VDD, VSS) <+ idd * tanh(V(VDD, VSS) / 0.5);
    end
endmodule
