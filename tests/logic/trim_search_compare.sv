// =============================================================================
// trim_search_compare.sv    sequencer trim against the iq bench's searcher
// =============================================================================

`timescale 1ns / 1ps

module trim_search_compare;

    parameter int FOUR = 0;   // CTRL.chop set, and the searcher's four searches

    localparam int DECISIONS = FOUR ? 20 : 10;
    localparam int LIMIT     = 6000;   // logic cycles to trim done, 60 us

    // ---------------------------------------------------------------------------
    // Decision sequence
    // ---------------------------------------------------------------------------

    // One character a decision, the raw comp_dec with no swap undone
    string decisions;
    bit    sequence_bits [DECISIONS];

    initial begin
        if (!$value$plusargs("decisions=%s", decisions))
            $fatal(1, "no +decisions given");
        if (decisions.len() != DECISIONS)
            $fatal(1, "%0d decisions given, %0d needed", decisions.len(), DECISIONS);
        for (int index = 0; index < DECISIONS; index++) begin
            if (decisions[index] != "0" && decisions[index] != "1")
                $fatal(1, "decision %0d is neither 0 nor 1", index);
            sequence_bits[index] = decisions[index] == "1";
        end
    end

    // ---------------------------------------------------------------------------
    // Sequencer
    // ---------------------------------------------------------------------------

    logic        clk       = 1'b0;
    logic        rst_n;
    logic        fb        = 1'b0;
    logic        comp_dec  = 1'b0;
    logic [2:0]  reg_addr  = 3'd1;
    logic        reg_write = 1'b0;
    logic [31:0] reg_wdata = 32'd0;
    logic [31:0] reg_rdata;
    logic        en, preset, comp_clk, comp_swap, det_chop;
    logic [3:0]  band;
    logic [4:0]  trim;

    ricq_logic dut (.*);

    // fb at exactly 32 times the reference, so band search and lock always pass
    always #5    clk = ~clk;
    always #2.5  fb  = ~fb;

    int rtl_count = 0;

    always @(posedge comp_clk) begin
        $display("rtl decision %0d code %0d swap %0d chop %0d", rtl_count, trim, comp_swap, det_chop);
        if (rtl_count >= DECISIONS)
            $fatal(1, "rtl made more than %0d decisions", DECISIONS);
        #1 comp_dec = sequence_bits[rtl_count];
        rtl_count++;
    end

    `include "register_write.svh"

    task automatic read_register(input logic [2:0] address, output logic [31:0] value);
        @(negedge clk);
        reg_addr = address;
        #1 value = reg_rdata;
    endtask

    // ---------------------------------------------------------------------------
    // Searcher
    // ---------------------------------------------------------------------------

    reg  [0:0] decision = 1'b0;
    wire [8:0] control;

    iq_trim_search #(.SEARCHES(FOUR ? 4 : 2)) searcher (.decision(decision), .control(control));

    int searcher_count = 0;

    always @(posedge control[0]) begin
        $display("searcher decision %0d code %0d swap %0d chop %0d", searcher_count, control[7:3], control[1],
                 control[2]);
        if (searcher_count >= DECISIONS)
            $fatal(1, "searcher made more than %0d decisions", DECISIONS);
        #0.5 decision = sequence_bits[searcher_count];
        searcher_count++;
    end

    // ---------------------------------------------------------------------------
    // Runs
    // ---------------------------------------------------------------------------

    task automatic run_rtl();
        logic [31:0] status, trim_register, search_register;
        int          cycles;

        // rst_n starts unknown and falls at 1 ns, so that every asynchronous reset sees an edge
        #1 rst_n = 1'b0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);
        if (FOUR)
            write_register(3'd0, 32'h0000_0625);

        cycles = 0;
        do begin
            read_register(3'd1, status);
            cycles++;
        end while (!status[10] && cycles < LIMIT);
        if (!status[10])
            $fatal(1, "rtl trim not done within %0d cycles", LIMIT);

        read_register(3'd3, trim_register);
        read_register(3'd5, search_register);
        $display("rtl loaded %0d fail %0d swap %0d chop %0d port %0d locked %0d state %0d searches %0d %0d %0d %0d",
                 trim_register[12:8], status[7], comp_swap, det_chop, trim, status[4], status[3:0],
                 search_register[4:0], search_register[12:8], search_register[20:16], search_register[28:24]);
    endtask

    task automatic run_searcher();
        wait (searcher_count == DECISIONS);
        #50;
        $display("searcher loaded %0d fail %0d swap %0d chop %0d searches %0d %0d %0d %0d",
                 control[7:3], control[8], control[1], control[2],
                 searcher.trial[0], searcher.trial[1], searcher.trial[2], searcher.trial[3]);
    endtask

    initial begin
        #0;
        fork
            run_rtl();
            run_searcher();
        join

        // Neither may decide again once its code is loaded
        repeat (200) @(negedge clk);
        $display("rtl decisions %0d", rtl_count);
        $display("searcher decisions %0d", searcher_count);
        $finish;
    end

endmodule
