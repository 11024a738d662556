// Behavioural model of one spiking pixel with its photodiode's capacitance and forward diode.

`include "constants.vams"
`include "disciplines.vams"

module spiking_pixel(pd, vth, reset, row_n, col_n, vss);
    inout pd, vth, reset, row_n, col_n, vss;
    electrical pd, vth, reset, row_n, col_n, vss;
    electrical decision, fire, request, elapsed;

    // CIRCUIT PARAMETERS, FITTED AT EACH CORNER
    parameter real cpd = 30e-15 from (0:inf);         // total capacitance on pd
    parameter real v_reset = 0.0;                       // pd level as the reset releases
    parameter real offset = 0.0;                        // comparator trip above vth
    parameter real t_delay = 0.3e-6 from (0:inf);      // crossing to firing, for a sharp step
    parameter real t_dead = 0.15e-6 from (0:inf);      // reset held after firing
    parameter real t_width = 0.5e-6 from (0:inf);      // request low time

    // PHOTODIODE JUNCTION
    parameter real is = 1e-18 from (0:inf);
    parameter real n = 1.0 from (0:inf);
    parameter real eg = 1.11 from (0:inf);
    parameter real xti = 3.0;
    parameter real tnom = 27.0;

    // SWITCHING DETAIL
    parameter real v_smooth = 2e-3 from (0:inf);       // width of the smooth threshold
    parameter real v_logic = 0.9;                       // external reset threshold
    parameter real t_switch = 1e-9 from (0:inf);       // reset and recovery time constant
    parameter real t_latch = 0.25e-9 from (0:inf);     // latch time constant
    parameter real regeneration = 4.0 from (0:5);      // bistable gain, set trips past 0.25
    parameter real g_reset = 1e-5 from (0:inf);        // reset conductance on pd
    parameter real g_request = 1e-4 from (0:inf);      // request pull-down conductance

    real vt, ratio, is_t, i_diode;
    real target, rising, tau_x, hold, external, fired, requesting, ended;
    real set_fire, clear_fire, set_request, clear_request;
    real x, f, r, w;

    analog function real step;
        input z;
        real z;
        step = 0.5 * (1.0 + tanh(z));
    endfunction

    analog begin
        x = V(decision);
        f = V(fire);
        r = V(request);
        w = V(elapsed);

        // FORWARD DIODE
        vt = $vt;
        ratio = $temperature / (tnom + `P_CELSIUS0);
        is_t = is * pow(ratio, xti / n) * exp((ratio - 1.0) * eg / (n * vt));
        i_diode = is_t * (limexp(V(pd, vss) / (n * vt)) - 1.0);

        // THRESHOLD AND LAG
        // The lag acts on the rising decision alone. A reset discharges pd within
        // nanoseconds and the comparator recovers about as fast.
        external = step((V(reset, vss) - v_logic) / 0.05);
        fired = step((f - 0.5) / 0.02);
        requesting = step((r - 0.5) / 0.02);
        ended = step((0.2 - r) / 0.02);
        hold = fired + external - fired * external;
        target = step((V(pd, vth) - offset) / v_smooth);
        rising = step((target - x) / 0.01);
        tau_x = rising * t_delay / ln(2.0) + (1.0 - rising) * t_switch;

        // FIRING LATCH AND REQUEST TIMER
        // Each latch is a bistable state with a cubic restoring term, so a partial
        // set can't settle halfway. elapsed counts microseconds of request, and it
        // empties only once the request latch is well down, so the clear holds
        // until the latch has fallen.
        set_fire = step((x - 0.5) / 0.05) * (1.0 - external);
        clear_fire = step((w - t_dead * 1e6) / 0.005);
        clear_fire = clear_fire + external - clear_fire * external;
        set_request = fired * (1.0 - external);
        clear_request = step((w - t_width * 1e6) / 0.005);
        clear_request = clear_request + external - clear_request * external;

        // STATE EQUATIONS, SCALED TO NANOSECONDS
        I(decision) <+ 1e-9 * (ddt(x) - (target - x) / tau_x + hold * x / t_switch);
        I(fire) <+ 1e-9 * (ddt(f) - (regeneration * f * (1.0 - f) * (f - 0.5)
                                    + set_fire * (1.0 - f) - clear_fire * f) / t_latch);
        I(request) <+ 1e-9 * (ddt(r) - (regeneration * r * (1.0 - r) * (r - 0.5)
                                       + set_request * (1.0 - r) - clear_request * r) / t_latch);
        I(elapsed) <+ 1e-9 * (ddt(w) - requesting * 1e6 + ended * w / t_switch);

        // PHOTODIODE NODE
        I(pd, vss) <+ ddt(cpd * V(pd, vss)) + i_diode + g_reset * hold * (V(pd, vss) - v_reset);

        // OPEN-DRAIN REQUEST
        I(row_n, vss) <+ g_request * requesting * V(row_n, vss);
        I(col_n, vss) <+ g_request * requesting * V(col_n, vss);
    end
endmodule
