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
    parameter SEARCHES  = 2;       // 4 runs the chopped searches of CTRL.chop

    localparam STEPS = 5 * SEARCHES;

    reg [4:0] trial [0:3];
    reg [4:0] mask;
    reg [6:0] sum;
    reg       swapped;
    reg       above;
    integer   step;
    integer   search;
    integer   next;

    initial begin
        for (search = 0; search < 4; search = search + 1)
            trial[search] = 5'd16;
        mask     = 5'd16;
        control  = {1'b0, 5'd16, 3'b000};
        #(FIRST);

        for (step = 0; step < STEPS; step = step + 1) begin
            search  = step % SEARCHES;
            swapped = search % 2;
            control[0] = 1'b1;
            #(READ);

            // A decision of 1 with the swap undone means Q lags too far,
            // which a higher code corrects.
            above = decision[0] ^ swapped;
            if (!above)
                trial[search] = trial[search] & ~mask;
            if (search == SEARCHES - 1) begin
                mask = mask >> 1;
                for (next = 0; next < SEARCHES; next = next + 1)
                    trial[next] = trial[next] | mask;
            end

            // Four searches chop the detector on searches 2 and 3, whatever CHOP says
            if (step < STEPS - 1) begin
                next = (step + 1) % SEARCHES;
                control[7:3] = trial[next];
                control[1]   = next % 2;
                control[2]   = SEARCHES == 4 ? next / 2 : (CHOP ? next % 2 : 1'b0);
            end else begin
                sum = SEARCHES / 2;
                control[8] = 1'b0;
                for (next = 0; next < SEARCHES; next = next + 1) begin
                    sum = sum + trial[next];
                    if (trial[next] == 5'd0 || trial[next] == 5'd31)
                        control[8] = 1'b1;
                end
                control[7:3] = sum / SEARCHES;
                control[1]   = 1'b0;
                control[2]   = 1'b0;
            end
            #(HIGH - READ);
            control[0] = 1'b0;
            #(SPACING - HIGH);
        end
    end
endmodule
