// Reset test of afe_ctrl: no unknown output after reset.
`timescale 1ns / 1ps
module afe_ctrl_reset_tb;
    localparam logic [5:0] RESET_WORD = {5'd16, 1'b1};
    localparam int N_CHECKS = 2 * (1 + 3 + 1 + 4);   // two resets, each: assert, 3 edges, release, 4 edges

    logic clk = 1'b0;
    logic rst_n;
    always #2500 clk = ~clk;

    initial rst_n = 1'b0;                         // asserted at time 0

    // driven in reset
    logic       d_load = 1'b0;
    logic [4:0] d_trim = 5'd9;
    logic       d_chop = 1'b0;
    // X in reset (never assigned until release)
    logic       x_load;
    logic [4:0] x_trim;
    logic       x_chop;
    // undriven in reset: nets whose driver is off
    logic       z_on = 1'b0;
    logic       z_load_v;
    logic [4:0] z_trim_v;
    logic       z_chop_v;
    wire        z_load = z_on ? z_load_v : 1'bz;
    wire  [4:0] z_trim = z_on ? z_trim_v : 5'bz;
    wire        z_chop = z_on ? z_chop_v : 1'bz;

    logic [4:0] d_trim_o, x_trim_o, z_trim_o;
    logic       d_chop_o, x_chop_o, z_chop_o;

    afe_ctrl u_d (.clk, .rst_n, .cfg_load(d_load), .cfg_trim(d_trim), .cfg_chop(d_chop),
                  .trim(d_trim_o), .chop_en(d_chop_o));
    afe_ctrl u_x (.clk, .rst_n, .cfg_load(x_load), .cfg_trim(x_trim), .cfg_chop(x_chop),
                  .trim(x_trim_o), .chop_en(x_chop_o));
    afe_ctrl u_z (.clk, .rst_n, .cfg_load(z_load), .cfg_trim(z_trim), .cfg_chop(z_chop),
                  .trim(z_trim_o), .chop_en(z_chop_o));

    int unknowns = 0, mismatches = 0, n_checks = 0;

    task automatic check_one(string name, logic [5:0] v, string where);
        int u = 0;
        for (int b = 0; b < 6; b++) if ($isunknown(v[b])) u++;
        if (u != 0) $display("at %0d ps, %s: %s outputs %b, %0d bits X or Z", longint'($realtime * 1000.0), where, name, v, u);
        else if (v !== RESET_WORD)
            $display("at %0d ps, %s: %s outputs trim %0d chop_en %b, not 16/1", longint'($realtime * 1000.0), where,
                     name, v[5:1], v[0]);
        unknowns += u;
        if (u == 0 && v !== RESET_WORD) mismatches++;
    endtask

    task automatic check(string where);
        n_checks++;
        check_one("driven", {d_trim_o, d_chop_o}, where);
        check_one("X", {x_trim_o, x_chop_o}, where);
        check_one("undriven", {z_trim_o, z_chop_o}, where);
    endtask

    task automatic release_and_check();
        #1234.567;                                // release at an arbitrary phase
        {x_load, x_trim, x_chop} = {1'b0, 5'd9, 1'b0};
        {z_load_v, z_trim_v, z_chop_v} = {1'b0, 5'd9, 1'b0};
        z_on = 1'b1;
        rst_n = 1'b1;
        #0.001 check("1 ps after release");
        repeat (4) begin
            @(posedge clk);
            #0.001 check("1 ps after a rising clk after release");
        end
    endtask

    initial begin
        // reset from time 0
        #0.001 check("1 ps after reset asserted at time 0");
        repeat (3) begin
            @(posedge clk);
            #0.001 check("1 ps after a rising clk in reset");
        end
        release_and_check();

        // load 0/0 into all three, then reset again with the cfg inputs X or undriven
        @(posedge clk);
        #1000;
        {d_load, d_trim, d_chop} = {1'b1, 5'd0, 1'b0};
        {x_load, x_trim, x_chop} = {1'b1, 5'd0, 1'b0};
        {z_load_v, z_trim_v, z_chop_v} = {1'b1, 5'd0, 1'b0};
        #20000;
        {d_load, x_load, z_load_v} = '0;
        #20000;
        if ({d_trim_o, d_chop_o, x_trim_o, x_chop_o, z_trim_o, z_chop_o} !== '0) begin
            $display("the word 0/0 was not loaded before the second reset");
            mismatches++;
        end
        #1777.777;
        {x_load, x_trim, x_chop} = 'x;
        z_on = 1'b0;
        rst_n = 1'b0;
        #0.001 check("1 ps after reset asserted in mid-run");
        repeat (3) begin
            @(posedge clk);
            #0.001 check("1 ps after a rising clk in reset");
        end
        release_and_check();

        if (n_checks != N_CHECKS) begin
            $display("afe_ctrl_reset_tb: %0d checks ran, %0d planned", n_checks, N_CHECKS);
            if (unknowns == 0) unknowns = 1;
        end
        $display("afe_ctrl_reset_tb: %0d checks of 3 instances", n_checks);
        $display("reset_unknowns = %0d", unknowns);
        $display("reset_mismatches = %0d", mismatches);
        $finish;
    end
endmodule
