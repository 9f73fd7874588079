// =============================================================================
// register_write.svh    register write task for the sequencer testbenches
// =============================================================================

task automatic write_register(input logic [2:0] address, input logic [31:0] value);
    @(negedge clk);
    reg_addr  = address;
    reg_wdata = value;
    reg_write = 1'b1;
    @(negedge clk);
    reg_write = 1'b0;
endtask
