// Behavioural model of the TILVOX receiver chain from INP to DOUT.

`include "constants.vams"
`include "disciplines.vams"

module tilvox_chain(inp, vref, out1, out2, dout, vdd, vss);
    inout inp, vref, out1, out2, dout, vdd, vss;
    electrical inp, vref, out1, out2, dout, vdd, vss;
    electrical cint, lagged, sensed, state;

    // STAGES
    parameter real gain1 = 159 from (0:inf);        // stage1 closed-loop gain
    parameter real gbw1 = 8e6 from (0:inf);         // amp1 gain-bandwidth, Hz
    parameter real gain2 = 159 from (0:inf);
    parameter real gbw2 = 8e6 from (0:inf);
    parameter real rsum1 = 316e3 from (0:inf);      // out1 per unit of current into sum1
    parameter real out1_low = 0.1;                  // output limits, V
    parameter real out1_high = 1.7;
    parameter real out2_low = 0.1;
    parameter real out2_high = 1.7;

    // OFFSET AT THE INPUT
    parameter real vos_untrimmed = 0;
    parameter real vos_trimmed = 0;
    parameter integer trimmed = 1 from [0:1];

    // NOISE AT THE INPUT
    parameter real vn_white = 20e-9 from [0:inf);   // V/rtHz
    parameter real vn_flicker = 0 from [0:inf);     // V^2, density vn_flicker/f

    // SERVO
    parameter real gm1 = 1e-9 from (0:inf);         // sense to capacitor, S
    parameter real gm1_pole = 2e3 from (0:inf);     // Hz
    parameter real cservo = 50e-12 from (0:inf);
    parameter real gout1 = 0 from [0:inf);          // leak of the capacitor node, S
    parameter real gm2 = 1e-6 from (0:inf);         // capacitor to sum1, S

    // SLICER
    parameter real hysteresis = 40e-3 from (0:inf); // at out2, V
    parameter real slicer_offset = 0;               // centre of the thresholds against VREF
    parameter real slicer_delay = 2e-6 from (0:inf);

    // NUMERICS
    // the bench leaves these, which are no property of the circuit
    parameter real knee = 10e-3 from (0:inf);              // rounding of the output limits, V
    parameter real regeneration_gain = 100 from (1:inf);   // slicer loop gain over its half width
    parameter real regeneration_share = 0.05 from (0:1);   // regeneration time over the delay

    real tau1, tau2, target1, target2, vos, servo_current;
    real half_width, u_edge, regeneration;

    analog function real softplus;
        input x, width;
        real x, width;
        begin
            softplus = max(x, 0) + width * ln(1 + exp(-abs(x) / width));
        end
    endfunction

    analog function real limit;
        input x, low, high, width;
        real x, low, high, width;
        begin
            limit = low + softplus(x - low, width) - softplus(x - high, width);
        end
    endfunction

    analog begin
        @(initial_step) begin
            tau1 = gain1 / (`M_TWO_PI * gbw1);
            tau2 = gain2 / (`M_TWO_PI * gbw2);
            vos = trimmed ? vos_trimmed : vos_untrimmed;

            // A finite regeneration gain leaves the thresholds inside
            // +-half_width (3.5% at a gain of 100), so the half width is
            // widened to put them at +-hysteresis/2.
            u_edge = ln(sqrt(regeneration_gain) + sqrt(regeneration_gain - 1));
            half_width = 0.5 * hysteresis / (tanh(u_edge) - u_edge / regeneration_gain);
            regeneration = regeneration_share * slicer_delay;
        end

        // SERVO
        // (C/gm1) dvc/dt = v(out2) - (gout1/gm1) vc, with out2 lagged by
        // gm1's own pole; gm2 vc flows into sum1
        I(lagged) <+ V(lagged) - V(out2, vref);
        I(lagged) <+ ddt(V(lagged) / (`M_TWO_PI * gm1_pole));
        I(cint) <+ -V(lagged) + gout1 / gm1 * V(cint);
        I(cint) <+ ddt(cservo / gm1 * V(cint));
        servo_current = gm2 * V(cint);

        // STAGE 1
        target1 = gain1 * (V(inp, vref) + vos) - rsum1 * servo_current;
        I(out1, vss) <+ V(out1, vss) - limit(V(vref, vss) + target1, out1_low, out1_high, knee);
        I(out1, vss) <+ ddt(tau1 * V(out1, vss));
        I(out1, vss) <+ white_noise(pow(gain1 * vn_white, 2), "amp1_white");
        I(out1, vss) <+ flicker_noise(pow(gain1, 2) * vn_flicker, 1, "amp1_flicker");

        // STAGE 2
        target2 = gain2 * V(out1, vref);
        I(out2, vss) <+ V(out2, vss) - limit(V(vref, vss) + target2, out2_low, out2_high, knee);
        I(out2, vss) <+ ddt(tau2 * V(out2, vss));

        // SLICER
        // out2 through the delay's lag, then a bistable state of +-1
        I(sensed) <+ V(sensed) - (V(out2, vref) - slicer_offset);
        I(sensed) <+ ddt(slicer_delay * V(sensed));
        I(state) <+ V(state) - tanh(regeneration_gain / half_width * (V(sensed) + half_width * V(state)));
        I(state) <+ ddt(regeneration * V(state));
        V(dout, vss) <+ V(vdd, vss) * (1 + V(state)) / 2;
    end
endmodule
