`include "disciplines.vams"
`include "constants.vams"

// series L with its loss, shunt C and G at the out node
module ladder_cell(in, out, vss);
    inout in, out, vss;
    electrical in, out, vss;
    branch (in, out) series;

    parameter real l = 1e-9 from (0:inf);
    parameter real q = 10 from (0:inf);
    parameter real f0 = 2.45e9 from (0:inf);
    parameter real c = 0;
    parameter real g = 0;

    real r;

    analog begin
        // loss of the spiral for its Q at the band centre, as ind_q10
        r = 2 * `M_PI * f0 * l / q;

        V(series) <+ r * I(series) + ddt(l * I(series));
        I(out, vss) <+ g * V(out, vss) + ddt(c * V(out, vss));

        // thermal noise of both losses
        V(series) <+ white_noise(4 * `P_K * $temperature * r, "series");
        I(out, vss) <+ white_noise(4 * `P_K * $temperature * max(g, 0), "shunt");
    end
endmodule
