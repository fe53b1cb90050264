// ostmix behavioural model: IF transconductor, two switching quads and the tuned load
`include "constants.vams"
`include "disciplines.vams"

module ostmix_va(vcc, gnd, if_p, if_n, lo, rf_p, rf_n, iref, en);
    inout vcc, gnd, if_p, if_n, lo, rf_p, rf_n, iref, en;
    electrical vcc, gnd, if_p, if_n, lo, rf_p, rf_n, iref, en;
    electrical i_x, i_y, q_x, q_y, l_p, l_n;

    // IF port and pair
    parameter real r_if = 100 from (0:inf);
    parameter real c_if = 0.2e-12 from [0:inf);
    parameter real a_if = 1.0 from (0:inf);
    parameter real gm_if = 0.1 from (0:inf);
    parameter real v_c = 0.15 from (0:inf);
    parameter real v_os = 0;
    parameter real i_sw_os = 0;

    // LO port and quad drives
    parameter real r_lo = 50 from (0:inf);
    parameter real c_lo = 0.1e-12 from [0:inf);
    parameter real a_i = 1.6 from (0:inf);
    parameter real f_i = 29.5e9 from (0:inf);
    parameter real q_i = 3 from (0:inf);
    parameter real a_q = 1.7 from (0:inf);
    parameter real f_q = 29.5e9 from (0:inf);
    parameter real q_q = 3 from (0:inf);
    parameter real l_i = 10 from (0:inf);
    parameter real l_q = 10 from (0:inf);

    // quads
    parameter real v_sw = 0.2 from (0:inf);
    parameter real g_sw = 0.7 from (0:inf);

    // load, supply and reference
    parameter real r_o = 150 from (0:inf);
    parameter real f_o = 60e9 from (0:inf);
    parameter real q_o = 5 from (0:inf);
    parameter real i_vcc = 31e-3 from (0:inf);
    parameter real i_off = 20e-9 from [0:inf);
    parameter real r_iref = 10e3 from (0:inf);

    real w_i, w_q, w_o, c_o, v_b, i_if, v_i, v_q, i_rf, on;

    analog begin
        w_i = `M_TWO_PI*f_i;
        w_q = `M_TWO_PI*f_q;
        w_o = `M_TWO_PI*f_o;
        c_o = q_o/(w_o*r_o);

        // enable, high above half the supply; a smooth step, since OpenVAF takes no events
        on = 0.5*(1 + tanh((V(en, gnd) - V(vcc, gnd)/2)/0.05));

        // IF pair
        I(if_p, if_n) <+ V(if_p, if_n)/r_if + c_if*ddt(V(if_p, if_n));
        v_b = a_if*V(if_p, if_n);
        i_if = gm_if*v_c*tanh((v_b + v_os)/v_c) + i_sw_os;

        // LO port
        I(lo, gnd) <+ V(lo, gnd)/r_lo + c_lo*ddt(V(lo, gnd));

        // quad drives, one bandpass section each
        // The I section is tuned below fLO and the Q section above it, so their phases part by
        // about 90 degrees, as the hybrid's do. Each keeps its lowpass output x and y = x'/w on
        // two nodes, both of order a volt.
        // Each node carries the equation that holds its own voltage at DC, to keep the diagonal full.
        I(i_y, gnd) <+ V(i_y, gnd) - ddt(V(i_x, gnd))/w_i;
        I(i_x, gnd) <+ V(i_x, gnd) + V(i_y, gnd)/q_i + ddt(V(i_y, gnd))/w_i - V(lo, gnd);
        I(q_y, gnd) <+ V(q_y, gnd) - ddt(V(q_x, gnd))/w_q;
        I(q_x, gnd) <+ V(q_x, gnd) + V(q_y, gnd)/q_q + ddt(V(q_y, gnd))/w_q - V(lo, gnd);
        // Each buffer's drive is limited by its sink while the quads switch, so each section
        // ends in a limiter whose level comes from the drives of the mixer in place.
        v_i = l_i*tanh(a_i/q_i*V(i_y, gnd)/l_i);
        v_q = l_q*tanh(a_q/q_q*V(q_y, gnd)/l_q);

        // switching, half the current into each output
        i_rf = on*g_sw*i_if*tanh(v_i/v_sw)*tanh(v_q/v_sw);
        I(gnd, rf_p) <+ i_rf/2;
        I(rf_n, gnd) <+ i_rf/2;

        // tanks, with r_o times each coil current on l_p and l_n
        I(rf_p, gnd) <+ V(rf_p, gnd)/r_o + c_o*ddt(V(rf_p, gnd)) + V(l_p, gnd)/r_o;
        I(rf_n, gnd) <+ V(rf_n, gnd)/r_o + c_o*ddt(V(rf_n, gnd)) + V(l_n, gnd)/r_o;
        I(l_p, gnd) <+ ddt(V(l_p, gnd))/(w_o*q_o) - V(rf_p, gnd);
        I(l_n, gnd) <+ ddt(V(l_n, gnd))/(w_o*q_o) - V(rf_n, gnd);

        // supply and reference
        I(vcc, gnd) <+ on*i_vcc + (1 - on)*i_off;
        I(iref, gnd) <+ V(iref, gnd)/r_iref;
    end
endmodule
