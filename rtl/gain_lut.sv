`timescale 1ns/1ps

module gain_lut (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [5:0] phase_code,
    input  logic       lut_we,
    input  logic [5:0] lut_addr,
    input  logic [4:0] lut_data,
    input  logic       trim_en,
    input  logic [4:0] trim_gain,
    output logic [4:0] gain_code,
    output logic [4:0] lut_rdata
);

    localparam logic [4:0] RESET_CODE = 5'd16;

    // packed, so that synthesis builds flip-flops and never a memory
    logic [63:0][4:0] entries;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            entries <= {64{RESET_CODE}};
        else if (lut_we)
            entries[lut_addr] <= lut_data;
    end

    assign gain_code = trim_en ? trim_gain : entries[phase_code];
    assign lut_rdata = entries[lut_addr];

endmodule
