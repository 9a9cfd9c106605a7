// Amrova: behavioural model of the LNA at 5.9 GHz, a unilateral two-port (rfin, rfout)
//
// Input, one series loop from rfin to ground:
//   Z_in  = r_in + j w l_in + 1 / (j w c_in)
//   l_e   = le_l + l_strap + l_return           emitter coil, strap and ground return
//   l_in  = lb_l + l_e
//   r_in                                        Re(Z_in): in the circuit gm L_e / C_be plus
//                                               the coils' and the devices' losses
//   c_in                                        Q1's base-emitter capacitance in series with
//                                               the DC block, as the input loop sees it
//   v     = voltage across c_in                 the model's base-emitter drive
//   noise: a series voltage (density s_v, V^2/Hz) and a shunt current at rfin (s_i, A^2/Hz),
//   uncorrelated: F = 1 + (s_v + s_i R_s^2) / (4 k T0 R_s) from a source R_s
//
// Transconductance, out of the collector node c:
//   i_c   = g1 v + g3 v^3                       IIP3 at the base: sqrt(4/3 |g1 / g3|)
//
// Output, the collector tank at c, coupled to rfout through c_o:
//   Y_c   = 1 / r_out + j w c_out + 1 / (lc_rs + j w lc_l)
//   Z_out = 1 / (j w c_o) + 1 / Y_c
//
// Pads, one at rfin and one at rfout, each a shunt to vss:
//   Y_pad = g_pad + j w c_pad                    ESD diodes' junctions, and the DC-level
//                                                resistor with its thermal noise
//         + j w c_plate / (1 + j w c_plate r_sub) the plate in series with the substrate
//                                                under it, with that resistance's noise
//
// The coils (lb_l, le_l, l_strap, l_return, lc_l, lc_rs) come from the circuit's parameter
// file, and so do the pads (c_pad, g_pad, c_plate, r_sub; no pad, the bare core, unless given);
// r_in, c_in, g1, r_out, c_out, c_o, s_v and s_i are characterised from the core at each
// corner, and g3 from the schematic's compression sweep at typical. Only the resistors and
// reactances named above are in the model: it has no noise but s_v, s_i and the pads' g_pad and r_sub.

`include "disciplines.vams"
`include "constants.vams"

module amrova_lna(rfin, rfout, vss);
    inout rfin, rfout, vss;
    electrical rfin, rfout, vss;
    electrical b, c, s_in, s_out;

    branch (rfin, b) input_loop;
    branch (b, vss) input_cap;
    branch (c, vss) collector;
    branch (c, rfout) coupling;
    branch (c, vss) coil_lc;

    // coils, from the parameter file
    parameter real lb_l = 2.3e-9 from (0:inf);
    parameter real le_l = 77e-12 from [0:inf);
    parameter real l_strap = 18e-12 from [0:inf);
    parameter real l_return = 13e-12 from [0:inf);
    parameter real lc_l = 3e-9 from (0:inf);
    parameter real lc_rs = 4.0 from [0:inf);
    parameter real c_pad = 0.0 from [0:inf);
    parameter real g_pad = 0.0 from [0:inf);
    parameter real c_plate = 0.0 from [0:inf);
    parameter real r_sub = 1e3 from (0:inf);

    // characterised at each corner
    parameter real r_in = 50.0 from (0:inf);
    parameter real c_in = 0.5e-12 from (0:inf);
    parameter real g1 = 0.2;
    parameter real g3 = 0.0;
    parameter real r_out = 100.0 from (0:inf);
    parameter real c_out = 0.0;
    parameter real c_o = 2e-12 from (0:inf);
    parameter real s_v = 0.0 from [0:inf);
    parameter real s_i = 0.0 from [0:inf);

    real l_e, l_in, v;

    analog begin
        l_e = le_l + l_strap + l_return;
        l_in = lb_l + l_e;

        // input loop
        V(input_loop) <+ r_in * I(input_loop) + l_in * ddt(I(input_loop));
        V(input_loop) <+ white_noise(s_v, "input voltage");
        I(rfin, vss) <+ white_noise(s_i, "input current");
        I(input_cap) <+ c_in * ddt(V(input_cap));
        v = V(input_cap);

        // transconductance
        I(collector) <+ g1 * v + g3 * v * v * v;

        // collector tank
        I(collector) <+ V(collector) / r_out + c_out * ddt(V(collector));
        V(coil_lc) <+ lc_rs * I(coil_lc) + lc_l * ddt(I(coil_lc));

        // output coupling
        I(coupling) <+ c_o * ddt(V(coupling));

        // pads
        I(rfin, vss) <+ g_pad * V(rfin, vss) + c_pad * ddt(V(rfin, vss));
        I(rfin, vss) <+ white_noise(4 * `P_K * $temperature * g_pad, "input pad");
        I(rfout, vss) <+ g_pad * V(rfout, vss) + c_pad * ddt(V(rfout, vss));
        I(rfout, vss) <+ white_noise(4 * `P_K * $temperature * g_pad, "output pad");
        I(rfin, s_in) <+ c_plate * ddt(V(rfin, s_in));
        I(s_in, vss) <+ V(s_in, vss) / r_sub;
        I(s_in, vss) <+ white_noise(4 * `P_K * $temperature / r_sub, "input pad substrate");
        I(rfout, s_out) <+ c_plate * ddt(V(rfout, s_out));
        I(s_out, vss) <+ V(s_out, vss) / r_sub;
        I(s_out, vss) <+ white_noise(4 * `P_K * $temperature / r_sub, "output pad substrate");
    end
endmodule
