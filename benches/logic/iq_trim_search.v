// =============================================================================
// iq_trim_search.v    testbench trim searcher for the iq bench
// =============================================================================

`timescale 1ps/1ps

// Ports are one vector each way because vlnggen reorders scalar ports.
//   decision[0]  comparator output (comp_dec)
//   control[0]   comp_clk
//   control[1]   comp_swap
//   control[2]   det_chop
//   control[7:3] trim code
//   control[8]   trim failure
module iq_trim_search (decision, control);
    input  wire [0:0] decision;
    output reg  [8:0] control;

    parameter FIRST     = 30000;   // first decision
    parameter SPACING   = 20000;   // detector settling at the corner
    parameter READ      = 2000;    // comp_dec read after the clock edge
    parameter HIGH      = 5000;    // comp_clk high time
    parameter CHOP      = 1;       // det_chop follows comp_swap when set

    reg [4:0] trial [0:1];
    reg [4:0] mask;
    reg [5:0] sum;
    reg       swapped;
    reg       above;
    integer   step;
    integer   search;

    initial begin
        trial[0] = 5'd16;
        trial[1] = 5'd16;
        mask     = 5'd16;
        control  = {1'b0, 5'd16, 3'b000};
        #(FIRST);

        for (step = 0; step < 10; step = step + 1) begin
            search  = step % 2;
            swapped = search;
            control[0] = 1'b1;
            #(READ);

            // A decision of 1 with the swap undone means Q lags too far,
            // which a higher code corrects.
            above = decision[0] ^ swapped;
            if (!above)
                trial[search] = trial[search] & ~mask;
            if (search == 1) begin
                mask     = mask >> 1;
                trial[0] = trial[0] | mask;
                trial[1] = trial[1] | mask;
            end

            if (step < 9) begin
                control[7:3] = trial[1 - search];
                control[1]   = ~swapped;
                control[2]   = CHOP ? ~swapped : 1'b0;
            end else begin
                sum = trial[0] + trial[1] + 6'd1;
                control[7:3] = sum[5:1];
                control[1]   = 1'b0;
                control[2]   = 1'b0;
                control[8]   = (trial[0] == 5'd0) || (trial[0] == 5'd31) ||
                               (trial[1] == 5'd0) || (trial[1] == 5'd31);
            end
            #(HIGH - READ);
            control[0] = 1'b0;
            #(SPACING - HIGH);
        end
    end
endmodule
