// =============================================================================
// ricq_fb_count.sv    feedback edge counters and snapshot handshake
// =============================================================================

// Both edges of fb are counted by free-running counters, one per edge. A
// toggle of request is synchronised separately into each edge domain, where
// it captures that counter and is returned as acknowledge. The snapshots hold
// still from one request to the next, so the logic clock may read them once
// both acknowledges match the request.

module ricq_fb_count (
    input  logic        fb,
    input  logic        reset_n,
    input  logic        request,
    output logic        acknowledge_rise,
    output logic        acknowledge_fall,
    output logic [15:0] snapshot_rise,
    output logic [15:0] snapshot_fall
);

    logic [15:0] count_rise;
    logic [15:0] count_fall;
    logic [1:0]  request_rise;
    logic [1:0]  request_fall;

    // ---------------------------------------------------------------------------
    // Rising edges
    // ---------------------------------------------------------------------------

    always_ff @(posedge fb or negedge reset_n) begin
        if (!reset_n) begin
            count_rise       <= '0;
            request_rise     <= '0;
            snapshot_rise    <= '0;
            acknowledge_rise <= 1'b0;
        end else begin
            count_rise   <= count_rise + 16'd1;
            request_rise <= {request_rise[0], request};
            if (request_rise[1] != acknowledge_rise) begin
                snapshot_rise    <= count_rise;
                acknowledge_rise <= request_rise[1];
            end
        end
    end

    // ---------------------------------------------------------------------------
    // Falling edges
    // ---------------------------------------------------------------------------

    always_ff @(negedge fb or negedge reset_n) begin
        if (!reset_n) begin
            count_fall       <= '0;
            request_fall     <= '0;
            snapshot_fall    <= '0;
            acknowledge_fall <= 1'b0;
        end else begin
            count_fall   <= count_fall + 16'd1;
            request_fall <= {request_fall[0], request};
            if (request_fall[1] != acknowledge_fall) begin
                snapshot_fall    <= count_fall;
                acknowledge_fall <= request_fall[1];
            end
        end
    end

endmodule
