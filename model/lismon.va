`include "disciplines.vams"

module lismon_va(vdda, vssa, iin, vref, vout, enable, preset, clamp, track, rtrim5, rtrim4, rtrim3, rtrim2, rtrim1,
                 rtrim0, ota_out, bias);
    inout vdda, vssa, iin, vref, vout, enable, preset, clamp, track, rtrim5, rtrim4, rtrim3, rtrim2, rtrim1, rtrim0,
          ota_out, bias;
    electrical vdda, vssa, iin, vref, vout, enable, preset, clamp, track, rtrim5, rtrim4, rtrim3, rtrim2, rtrim1, rtrim0,
               ota_out, bias;
    electrical first, ccmid;

    // bias
    parameter real vrbias = 56e-3 from (0:inf);
    parameter real tau_bias = 0.2e-6 from (0:inf);

    // ota
    parameter real gm1 = 25e-6 from (0:inf);
    parameter real g1 = 20e-9 from (0:inf);
    parameter real c1 = 0.1e-12 from [0:inf);
    parameter real islew = 2e-6 from (0:inf);
    parameter real vos = 0;
    parameter real rc = 78e3 from (0:inf);
    parameter real cc = 0.8e-12 from (0:inf);
    parameter real gm2 = 250e-6 from (0:inf);
    parameter real g2 = 1e-6 from (0:inf);
    parameter real c2 = 0.1e-12 from [0:inf);
    parameter real gm2_slope = 0;
    parameter real g2_slope = 0;
    parameter real i_quiescent = 3e-6;
    parameter real c_inn = 0.05e-12 from [0:inf);
    parameter real vout_quiescent = 0.6;

    // feedback
    parameter real rf_code0 = 73e3 from (0:inf);
    parameter real rf_step = 1.1e3;
    parameter real cf = 2.2e-12 from [0:inf);
    parameter real c_iin = 0.1e-12 from [0:inf);
    parameter real c_out = 0.1e-12 from [0:inf);
    parameter real r_preset = 5e3 from (0:inf);
    parameter real r_clamp = 200 from (0:inf);
    parameter real r_park = 2e3 from (0:inf);

    // track and hold
    parameter real r_track = 10e3 from (0:inf);
    parameter real c_hold = 2e-12 from (0:inf);
    parameter real i_droop = 0;
    parameter real q_pedestal = 0;

    // supply
    parameter real i_active = 23e-6 from [0:inf);
    parameter real i_sleep = 10e-9 from [0:inf);

    // switch junctions
    parameter real i_junction = 1e-15 from (0:inf);

    // logic levels
    parameter real v_swing = 0.03 from (0:inf);
    parameter real g_off = 1e-15 from [0:inf);

    real supply, on, preset_on, clamp_on, track_on, code, rf, level, differential, load, gm2_load, g2_load;

    analog function real asserted;
        input v, high, swing;
        real v, high, swing;
        asserted = 0.5 * (1 + tanh((v - high / 2) / swing));
    endfunction

    analog begin
        supply = V(vdda, vssa);
        on = asserted(V(enable, vssa), supply, v_swing);
        preset_on = asserted(V(preset, vssa), supply, v_swing);
        clamp_on = asserted(V(clamp, vssa), supply, v_swing);
        track_on = asserted(V(track, vssa), supply, v_swing);
        code = 32 * asserted(V(rtrim5, vssa), supply, v_swing) + 16 * asserted(V(rtrim4, vssa), supply, v_swing)
             + 8 * asserted(V(rtrim3, vssa), supply, v_swing) + 4 * asserted(V(rtrim2, vssa), supply, v_swing)
             + 2 * asserted(V(rtrim1, vssa), supply, v_swing) + asserted(V(rtrim0, vssa), supply, v_swing);

        // bias start-up
        // bias is a state node that carries the drop across Rbias, so it rises as a first-order lag
        I(bias, vssa) <+ V(bias, vssa) - on * vrbias;
        I(bias, vssa) <+ tau_bias * ddt(V(bias, vssa));
        level = V(bias, vssa) / vrbias;

        // first stage
        differential = V(iin, vref) - vos;
        I(vssa, first) <+ level * islew * tanh(gm1 * differential / islew);
        I(first, vssa) <+ (level * g1 + g_off) * V(first, vssa);
        I(first, vssa) <+ c1 * ddt(V(first, vssa));
        I(iin, vssa) <+ c_inn * ddt(V(iin, vssa));

        // miller compensation
        I(first, ccmid) <+ V(first, ccmid) / rc;
        I(ccmid, ota_out) <+ cc * ddt(V(ccmid, ota_out));

        // second stage
        // The output current through rf is taken from the second stage's nmos, so its gm and output
        // conductance follow that current. This carries the loop-gain part of the nonlinearity.
        rf = rf_code0 + code * rf_step;
        load = V(ota_out, iin) / rf;
        gm2_load = max(gm2 + gm2_slope * (load - i_quiescent), 0.1 * gm2);
        g2_load = max(g2 + g2_slope * (load - i_quiescent), 0.1 * g2);
        I(ota_out, vssa) <+ level * (gm2_load * V(first, vssa) + g2_load * (V(ota_out, vssa) - vout_quiescent));
        I(ota_out, vssa) <+ g_off * V(ota_out, vssa);
        I(ota_out, vssa) <+ (c2 + c_out) * ddt(V(ota_out, vssa));

        // feedback
        // The tap decoder is powered by enable, so rf is open while disabled and the park switch holds
        // ota_out at iin instead.
        I(ota_out, iin) <+ (on / rf + g_off) * V(ota_out, iin);
        I(ota_out, iin) <+ (1 - on) / r_park * V(ota_out, iin);
        I(ota_out, iin) <+ cf * ddt(V(ota_out, iin));
        I(iin, vssa) <+ c_iin * ddt(V(iin, vssa));
        I(ota_out, iin) <+ clamp_on / r_clamp * V(ota_out, iin);
        I(iin, vref) <+ (preset_on / r_preset + g_off) * V(iin, vref);

        // track and hold
        I(ota_out, vout) <+ (track_on / r_track + g_off) * V(ota_out, vout);
        I(vout, vssa) <+ c_hold * ddt(V(vout, vssa));
        I(vout, vssa) <+ (1 - track_on) * i_droop;
        I(vout, vssa) <+ q_pedestal * ddt(track_on);

        // junctions of the switches at iin, ota_out and vout
        // They hold the nodes near the rails while every switch is open, as the transistors do at power-up.
        I(vssa, iin) <+ i_junction * (limexp(-V(iin, vssa) / $vt) - 1);
        I(vssa, ota_out) <+ i_junction * (limexp(-V(ota_out, vssa) / $vt) - 1);
        I(vssa, vout) <+ i_junction * (limexp(-V(vout, vssa) / $vt) - 1);
        I(ota_out, vdda) <+ i_junction * (limexp(V(ota_out, vdda) / $vt) - 1);
        I(vout, vdda) <+ i_junction * (limexp(V(vout, vdda) / $vt) - 1);

        // supply
        I(vdda, vssa) <+ i_sleep + (i_active - i_sleep) * level;
    end
endmodule
