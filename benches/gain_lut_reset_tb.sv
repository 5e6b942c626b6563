`timescale 1ns/1ps

module gain_lut_reset_tb;

    localparam real PERIOD = 20.0;
    localparam real HOLD = 4.0;
    localparam real SAMPLE = 15.0;

    // every register of gain_lut starts unknown, and rst_n starts released
    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic [5:0] phase_code = '0;
    logic       lut_we = 1'b0;
    logic [5:0] lut_addr = '0;
    logic [4:0] lut_data = '0;
    logic       trim_en = 1'b0;
    logic [4:0] trim_gain = '0;
    wire  [4:0] gain_code;
    wire  [4:0] lut_rdata;

    gain_lut dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    integer bits = 0;
    integer before_reset = 0;
    integer unknowns = 0;

    function automatic int unknown_bits(logic [4:0] value);
        int count = 0;
        for (int b = 0; b < 5; b++)
            if ($isunknown(value[b]))
                count++;
        return count;
    endfunction

    // unknown output bits over every phase code and readback address
    task automatic count_unknowns(output int total, input logic report);
        total = 0;
        for (int i = 0; i < 64; i++) begin
            @(posedge clk);
            #(HOLD);
            phase_code = i[5:0];
            lut_addr = i[5:0];
            #(SAMPLE - HOLD);
            if (report && $isunknown(gain_code))
                $display("UNKNOWN gain_code phase_code %0d value %b", i, gain_code);
            if (report && $isunknown(lut_rdata))
                $display("UNKNOWN lut_rdata lut_addr %0d value %b", i, lut_rdata);
            total += unknown_bits(gain_code) + unknown_bits(lut_rdata);
            if (report)
                bits += 10;
        end
    endtask

    initial begin
        int count;

        // the bench must see the unknown table before the clear
        count_unknowns(count, 1'b0);
        before_reset = count;

        @(posedge clk);
        #(HOLD);
        rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #(HOLD);
        rst_n = 1'b1;

        count_unknowns(count, 1'b1);
        unknowns = count;

        $display("gain_lut_reset_tb bits %0d before_reset %0d unknowns %0d", bits, before_reset, unknowns);
        $finish;
    end

endmodule
