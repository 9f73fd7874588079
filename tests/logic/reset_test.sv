// =============================================================================
// reset_test.sv    unknown outputs of ricq_logic after reset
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

    int          unknown = 0;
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
        $display("reset_unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
