// =============================================================================
// reset_test.sv    unknown outputs and reset values of ricq_logic
// =============================================================================

`timescale 1ns / 1ps

module reset_test;

    logic        clk       = 1'b0;
    logic        rst_n;
    logic        fb        = 1'b0;
    logic        comp_dec  = 1'b0;
    logic [2:0]  reg_addr  = 3'd0;
    logic        reg_write = 1'b0;
    logic [31:0] reg_wdata = 32'd0;
    logic [31:0] reg_rdata;
    logic        en, preset, comp_clk, comp_swap, det_chop;
    logic [3:0]  band;
    logic [4:0]  trim;

    ricq_logic dut (.*);

    always #5    clk = ~clk;
    always #2.5  fb  = ~fb;

    // ---------------------------------------------------------------------------
    // Checks
    // ---------------------------------------------------------------------------

    localparam logic [31:0] CTRL_RESET      = 32'h0000_0605;   // power-down and retrim clear
    localparam logic [31:0] CTRL_POWER_DOWN = 32'h0000_0645;
    localparam int          LOCK_LIMIT      = 4000;            // cycles, 40 us

    int          unknown = 0;
    int          wrong   = 0;
    logic [14:0] seen    = '0;

    task automatic check(input int index, input string name, input logic [31:0] value);
        if (^value === 1'bx && !seen[index]) begin
            seen[index] = 1'b1;
            unknown++;
            $display("unknown after reset: %s = %b", name, value);
        end
    endtask

    task automatic check_all();
        check(0, "en",        {31'd0, en});
        check(1, "preset",    {31'd0, preset});
        check(2, "band",      {28'd0, band});
        check(3, "trim",      {27'd0, trim});
        check(4, "comp_clk",  {31'd0, comp_clk});
        check(5, "comp_swap", {31'd0, comp_swap});
        check(6, "det_chop",  {31'd0, det_chop});
        for (int address = 0; address < 8; address++) begin
            reg_addr = 3'(address);
            #0.1;
            check(7 + address, $sformatf("reg_rdata at %0d", address), reg_rdata);
        end
    endtask

    task automatic expect_value(input string name, input logic [31:0] value, input logic [31:0] expected);
        if (value !== expected) begin
            wrong++;
            $display("wrong value: %s = %h, %h expected", name, value, expected);
        end
    endtask

    `include "register_write.svh"

    task automatic read_register(input logic [2:0] address, output logic [31:0] value);
        reg_addr = address;
        #0.1 value = reg_rdata;
    endtask

    task automatic expect_register(input string name, input logic [2:0] address, input logic [31:0] mask,
                                   input logic [31:0] expected);
        logic [31:0] value;
        read_register(address, value);
        expect_value(name, value & mask, expected);
    endtask

    // Waits at most limit cycles for the STATUS bits under mask to equal value
    task automatic wait_status(input string name, input logic [31:0] mask, input logic [31:0] expected,
                               input int limit);
        logic [31:0] value;
        int          cycles = 0;
        read_register(3'd1, value);
        while ((value & mask) !== expected && cycles < limit) begin
            @(negedge clk);
            read_register(3'd1, value);
            cycles++;
        end
        expect_value(name, value & mask, expected);
    endtask

    // ---------------------------------------------------------------------------
    // Sequence
    // ---------------------------------------------------------------------------

    // rst_n starts unknown and falls at 1 ns, so that every asynchronous reset sees an edge
    initial begin
        #1 rst_n = 1'b0;
        repeat (3) @(negedge clk);
        check_all();
        rst_n = 1'b1;
        repeat (4) @(negedge clk);
        check_all();
        expect_register("CTRL after reset", 3'd0, '1, CTRL_RESET);

        // Lock, power-down and a fast wake through the confirm window
        wait_status("locked", 32'h10, 32'h10, LOCK_LIMIT);
        write_register(3'd0, CTRL_POWER_DOWN);
        repeat (4) @(negedge clk);
        check_all();
        expect_register("CTRL in power-down", 3'd0, '1, CTRL_POWER_DOWN);
        expect_register("state and locked in power-down", 3'd1, 32'h1F, 32'd0);
        expect_value("en in power-down", {31'd0, en}, 32'd0);
        write_register(3'd0, CTRL_RESET);
        wait_status("confirm state", 32'hF, 32'd9, 400);
        check_all();

        $display("reset_unknown_outputs = %0d", unknown);
        $display("reset_wrong_values = %0d", wrong);
        $finish;
    end

endmodule
