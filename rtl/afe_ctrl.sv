// Trim word and chopper enable of bridge_afe, loaded through a two-flop synchroniser.
`timescale 1ns / 1ps
module afe_ctrl (
    input  logic       clk,       // the 200 kHz chopping clock
    input  logic       rst_n,     // asynchronous reset, active low
    input  logic       cfg_load,  // asynchronous load strobe
    input  logic [4:0] cfg_trim,  // new corner code, stable while cfg_load is high
    input  logic       cfg_chop,  // new chop_en, stable while cfg_load is high
    output logic [4:0] trim,
    output logic       chop_en
);
    localparam logic [4:0] TRIM_RESET = 5'd16;

    logic [2:0] load_q;           // [0], [1]: the synchroniser; [2]: the level one clk before
    logic       load_rise;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) load_q <= 3'b000;
        else        load_q <= {load_q[1:0], cfg_load};

    // the synchronised strobe's rising edge: two to three periods after cfg_load rose, while
    // the word is still held (three periods)
    assign load_rise = load_q[1] & ~load_q[2];

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            trim    <= TRIM_RESET;
            chop_en <= 1'b1;
        end else if (load_rise) begin
            trim    <= cfg_trim;
            chop_en <= cfg_chop;
        end
endmodule
