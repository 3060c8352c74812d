// clamp_lv: behavioural model of the RC-triggered rail clamp
`include "constants.vams"
`include "disciplines.vams"

module clamp_lv_va(VDD, VSS, gate, x, d);
    inout VDD, VSS, gate, x, d;
    electrical VDD, VSS, gate, x, d;
    electrical o1, done, a, source;

    // Every design parameter defaults outside its range, so that an
    // instance without the generated model card stops at setup

    // detection
    parameter real r_detect = -1 from (0:inf);
    parameter real c_detect = -1 from (0:inf);
    parameter real trip_top = -1 from (0:inf);
    parameter real trip_knee = -1 from (0:inf);
    parameter real nand_top = -1 from (0:inf);
    parameter real c_o1_rail = -1 from (0:inf);
    parameter real c_o1 = -1 from (0:inf);
    parameter real detect_p_k = -1 from (0:inf);
    parameter real detect_p_vt = -9 from (-1:2);
    parameter real detect_p_alpha = -1 from [1:4];
    parameter real detect_p_swing = -1 from (0:1);
    parameter real detect_n_k = -1 from (0:inf);
    parameter real detect_n_vt = -9 from (-1:2);
    parameter real detect_n_alpha = -1 from [1:4];
    parameter real detect_n_swing = -1 from (0:1);

    // timer
    parameter real r_delay = -1 from (0:inf);
    parameter real c_delay = -1 from (0:inf);
    parameter real switch_k = -1 from (0:inf);
    parameter real switch_vt = -9 from (-1:2);
    parameter real switch_alpha = -1 from [1:4];
    parameter real switch_swing = -1 from (0:1);
    parameter real rail_low = -1 from (0:inf);
    parameter real rail_high = -1 from (0:inf);
    parameter real rise_low = -1 from (0:1);
    parameter real rise_high = -1 from (0:1);
    parameter real fall_low = -1 from (0:1);
    parameter real fall_high = -1 from (0:1);
    parameter real junction_v = -1 from (0:2);

    // driver
    parameter real chain_s = -1 from (0:inf);
    parameter real pullup_k = -1 from (0:inf);
    parameter real pullup_vt = -9 from (-1:2);
    parameter real pullup_alpha = -1 from [1:4];
    parameter real pullup_swing = -1 from (0:1);
    parameter real pulldown_k = -1 from (0:inf);
    parameter real pulldown_vt = -9 from (-1:2);
    parameter real pulldown_alpha = -1 from [1:4];
    parameter real pulldown_swing = -1 from (0:1);

    // gate load
    parameter real gate_rail_c = -1 from (0:inf);
    parameter real gate_off_c = -1 from (0:inf);
    parameter real gate_on_c = -1 from (0:inf);

    // discharge path
    parameter real clamp_a = -1 from (0:inf);
    parameter real clamp_v = -1 from (0:inf);
    parameter real on_ohm = -1 from (0:inf);
    parameter real path_ohm = -1 from (0:inf);
    parameter real discharge_vt = -9 from (-1:2);
    parameter real discharge_swing = -1 from (0:1);

    // leakage
    parameter real leak_a = -1 from (0:inf);
    parameter real leak_temp = -999 from [-273:inf);
    parameter real leak_vdd = -1 from (0:inf);
    parameter real leak_tc = -1 from [0:inf);
    parameter real leak_dv = -1 from [0:inf);

    // Smoothing widths (V): the detector's switching and the Schmitt stage's,
    // the gate voltage over which the discharge gate's capacitance turns on,
    // the rail below which the leakage fades out, and the rounding of the
    // Schmitt shares at their two rails (a share of the span between them)
    localparam real logic_width = 0.02;
    localparam real schmitt_width = 0.002;
    localparam real cap_width = 0.1;
    localparam real leak_knee = 0.05;
    localparam real share_round = 0.02;

    // The gate and o1 have no DC path while the rail is at VSS, since the
    // devices on them then have their gates at VSS, so each gets this floor
    localparam real node_floor = 1e-12;

    // done and a are logic states held on nodes scaled to a microsiemens;
    // done follows its input after a lag, a after the chain's delay
    localparam real lag = 100e-12;
    localparam real lag_scale = 1e-6;

    // switch drain junction current at junction_v
    localparam real junction_a = 1e-3;

    real vrail, trip, detect, nand_in, span, along, rise, fall, threshold, demand;
    real discharge_alpha, discharge_k;

    analog function real softplus;
        input u, s;
        real u, s, e;
        begin
            if (u > 0) begin
                softplus = u + s * ln(1 + exp(-u / s));
            end else begin
                e = exp(u / s);
                if (e < 1e-6)
                    softplus = s * e * (1 - 0.5 * e);
                else
                    softplus = s * ln(1 + e);
            end
        end
    endfunction

    // Power law of the smoothed gate overdrive, forward less reverse, less
    // its own current with the gate at VSS, which the leakage term carries
    analog function real channel;
        input vg, vds, k, vt, alpha, swing;
        real vg, vds, k, vt, alpha, swing, s;
        begin
            s = alpha * swing;
            channel = k * (pow(softplus(vg - vt, s) + 1e-30, alpha)
                - pow(softplus(vg - vt - vds, s) + 1e-30, alpha)
                - pow(softplus(-vt, s) + 1e-30, alpha)
                + pow(softplus(-vt - vds, s) + 1e-30, alpha));
        end
    endfunction

    analog function real logistic;
        input u, w;
        real u, w;
        begin
            logistic = 0.5 * (1 + tanh(u / (2 * w)));
        end
    endfunction

    analog begin
        // discharge law from the clamp point and on-resistance
        discharge_alpha = (clamp_v - discharge_vt) / (clamp_a * on_ohm);
        discharge_k = clamp_a / channel(clamp_v, clamp_v, 1.0, discharge_vt, discharge_alpha, discharge_swing);

        vrail = V(VDD, VSS);

        // Level detection: the rail against its slow copy on x, with a trip
        // that grows with the old supply that x holds. The NAND's own input on
        // x trips later than the detector, so that in a powered event the
        // switch has emptied C_delay before the clamp pulls the rail down.
        I(VDD, x) <+ V(VDD, x) / r_detect;
        I(x, VSS) <+ c_detect * ddt(V(x, VSS));
        trip = trip_top * tanh(V(x, VSS) / trip_knee);
        detect = logistic(V(VDD, x) - trip, logic_width);
        nand_in = logistic(V(VDD, x) - nand_top / trip_top * trip, logic_width);

        // Detector output o1: detect_p lifts it once the trip is passed, and
        // the weak detect_n on x lets it down slowly, which keeps the timer
        // switch on for a while after the detection has reset. Most of its
        // capacitance is to the rail, which carries it up on a fast step.
        I(VDD, o1) <+ detect * channel(V(VDD, x), V(VDD, o1), detect_p_k, detect_p_vt, detect_p_alpha, detect_p_swing);
        I(o1, VSS) <+ channel(V(x, VSS), V(o1, VSS), detect_n_k, detect_n_vt, detect_n_alpha, detect_n_swing);
        I(VDD, o1) <+ c_o1_rail * ddt(V(VDD, o1));
        I(o1, VSS) <+ c_o1 * ddt(V(o1, VSS)) + node_floor * V(o1, VSS);

        // Timer: C_delay and R_delay from VDD to d, the switch on o1 from d
        // to VSS, and the switch's drain junction, which catches d below VSS
        // when a powered pulse ends and the rail falls
        I(VDD, d) <+ V(VDD, d) / r_delay + c_delay * ddt(V(VDD, d));
        I(d, VSS) <+ channel(V(o1, VSS), V(d, VSS), switch_k, switch_vt, switch_alpha, switch_swing);
        I(VSS, d) <+ junction_a * (limexp((V(VSS, d) - junction_v) / $vt) - exp(-junction_v / $vt));

        // Schmitt stage on d: done compares d with the rising threshold while
        // it is low and with the falling one while it is high, so it holds
        // between them. Each threshold is a share of the rail, taken between
        // the sagged rail of a powered release and the supply.
        span = (vrail - rail_low) / (rail_high - rail_low);
        along = 0.5 * (sqrt(span * span + share_round * share_round)
            - sqrt((span - 1) * (span - 1) + share_round * share_round) + 1);
        rise = (rise_low + (rise_high - rise_low) * along) * vrail;
        fall = (fall_low + (fall_high - fall_low) * along) * vrail;
        threshold = rise - (rise - fall) * V(done, VSS);
        I(done, VSS) <+ lag_scale * (V(done, VSS) - logistic(V(d, VSS) - threshold, schmitt_width)
            + lag * ddt(V(done, VSS)));

        // NAND of x and done, the delay of the chain to the pull-up's gate,
        // and the driver's strong pull-up and weak pull-down. The delay also
        // breaks the loop from the rail through the detection and the
        // discharge device back to the rail, where the time step would stall.
        demand = 1 - (1 - nand_in) * V(done, VSS);
        I(a, VSS) <+ lag_scale * (V(a, VSS) - demand + chain_s * ddt(V(a, VSS)));
        I(VDD, gate) <+ channel(V(a, VSS) * vrail, V(VDD, gate), pullup_k, pullup_vt, pullup_alpha, pullup_swing);
        I(gate, VSS) <+ channel((1 - V(a, VSS)) * vrail, V(gate, VSS), pulldown_k, pulldown_vt, pulldown_alpha, pulldown_swing);
        I(gate, VSS) <+ node_floor * V(gate, VSS);

        // gate load
        I(VDD, gate) <+ gate_rail_c * ddt(V(VDD, gate));
        I(gate, VSS) <+ ddt(gate_off_c * V(gate, VSS)
            + (gate_on_c - gate_off_c) * softplus(V(gate, VSS) - discharge_vt, cap_width));

        // Discharge device. The whole path resistance sits in its source, so
        // that with the gate on the rail it sees V_gs = V_ds as in the
        // sizer's TLP plateau.
        I(VDD, source) <+ channel(V(gate, source), V(VDD, source), discharge_k, discharge_vt, discharge_alpha, discharge_swing);
        I(source, VSS) <+ V(source, VSS) / path_ohm;

        // leakage of the devices off at idle
        I(VDD, VSS) <+ leak_a * exp(leak_tc * ($temperature - `P_CELSIUS0 - leak_temp)
            + leak_dv * (vrail - leak_vdd)) * tanh(vrail / leak_knee);
    end
endmodule
