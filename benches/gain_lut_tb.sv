`timescale 1ns/1ps

module gain_lut_tb;

    localparam real PERIOD = 20.0;
    localparam real HOLD = 4.0;
    localparam real SAMPLE = 15.0;
    localparam logic [4:0] RESET_CODE = 5'd16;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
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

    // reference model of the table
    logic [4:0] model [64];
    logic [4:0] pattern [64];

    integer seed;
    integer checks = 0;
    integer failures = 0;

    task automatic clear_model;
        for (int i = 0; i < 64; i++)
            model[i] = RESET_CODE;
    endtask

    task automatic compare(string what, int index, logic [4:0] got, logic [4:0] expected);
        checks++;
        if (got !== expected) begin
            failures++;
            $display("MISMATCH %s index %0d got %b expected %b at %0t ps", what, index, got, expected, $time);
        end
    endtask

    // inputs change HOLD after the rising edge, well clear of the next one
    task automatic after_edge;
        @(posedge clk);
        #(HOLD);
    endtask

    task automatic write_table;
        for (int i = 0; i < 64; i++) begin
            after_edge();
            lut_we = 1'b1;
            lut_addr = i[5:0];
            lut_data = pattern[i];
            @(posedge clk);
            model[i] = pattern[i];
        end
        #(HOLD);
        lut_we = 1'b0;
        lut_addr = '0;
        lut_data = '0;
    endtask

    // lut_rdata at every address and gain_code at every phase code
    task automatic check_table(logic trim);
        for (int i = 0; i < 64; i++) begin
            after_edge();
            trim_en = trim;
            trim_gain = 5'($random(seed));
            lut_addr = i[5:0];
            phase_code = 6'(63 - i);
            lut_data = 5'($random(seed));
            #(SAMPLE - HOLD);
            compare("lut_rdata", i, lut_rdata, model[i]);
            compare(trim ? "gain_code_trim" : "gain_code", 63 - i, gain_code,
                    trim ? trim_gain : model[63 - i]);
        end
        after_edge();
        trim_en = 1'b0;
    endtask

    task automatic check_both;
        check_table(1'b0);
        check_table(1'b1);
        check_table(1'b0);
    endtask

    initial begin
        if (!$value$plusargs("seed=%d", seed))
            $fatal(1, "no +seed given");

        // power-up clear
        clear_model();
        #(3 * PERIOD + HOLD);
        rst_n = 1'b1;
        check_both();

        // neighbouring entries always differ
        for (int i = 0; i < 64; i++)
            pattern[i] = 5'((i * 11 + 7) % 32);
        write_table();
        check_both();

        for (int i = 0; i < 64; i++)
            pattern[i] = 5'($random(seed));
        write_table();
        check_both();

        // Clear in mid-run, off the clock edge and with a write pending.
        // lut_we stays high while the table is read, and the clear must win.
        after_edge();
        lut_we = 1'b1;
        lut_addr = 6'd5;
        lut_data = ~pattern[5];
        #(3.0);
        rst_n = 1'b0;
        clear_model();
        check_table(1'b0);
        check_table(1'b1);
        after_edge();
        lut_we = 1'b0;
        rst_n = 1'b1;
        check_both();

        // reload after the clear
        write_table();
        check_both();

        // writes with lut_we low leave the table alone
        for (int i = 0; i < 64; i++) begin
            after_edge();
            lut_addr = i[5:0];
            lut_data = ~model[i];
        end
        after_edge();
        check_both();

        $display("gain_lut_tb checks %0d failures %0d", checks, failures);
        $finish;
    end

endmodule
