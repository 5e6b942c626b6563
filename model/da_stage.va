`include "disciplines.vams"
`include "constants.vams"

// small-signal common-source stage between its gate and drain pins
module da_stage(g, d, vss);
    inout g, d, vss;
    electrical g, d, vss;

    parameter real gm = 0;
    parameter real tau = 0;
    parameter real g_in = 0;
    parameter real c_in = 0;
    parameter real c_gd = 0;
    parameter real c_out = 0;
    parameter real g_out = 0;

    analog begin
        // gate side
        I(g, vss) <+ g_in * V(g, vss) + ddt(c_in * V(g, vss));
        I(g, d) <+ ddt(c_gd * V(g, d));

        // drain side, with the transconductance delayed by tau to first order
        I(d, vss) <+ gm * (V(g, vss) - tau * ddt(V(g, vss)));
        I(d, vss) <+ g_out * V(d, vss) + ddt(c_out * V(d, vss));

        // thermal noise of the input and output conductances
        I(g, vss) <+ white_noise(4 * `P_K * $temperature * max(g_in, 0), "input");
        I(d, vss) <+ white_noise(4 * `P_K * $temperature * max(g_out, 0), "output");
    end
endmodule
