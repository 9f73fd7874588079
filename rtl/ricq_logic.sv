// =============================================================================
// ricq_logic.sv    start-up sequencer and register block
// =============================================================================

module ricq_logic #(
    parameter int BIAS_CYCLES    = 100,   // 1 us at 100 MHz
    parameter int SETTLE_CYCLES  = 10,    // after a band code change
    parameter int PRESET_CYCLES  = 50,    // vctrl back to vmid before a relock
    parameter int SEARCH_CYCLES  = 200,   // 400 reference cycles
    parameter int BAND_REACH     = 4,     // reset value, 0.7 of a 0.8 % step in 800
    parameter int LOCK_CYCLES    = 128,   // 256 reference cycles
    parameter int LOCK_TOLERANCE = 1,
    parameter int LOCK_WINDOWS   = 2,
    parameter int LOCK_TRIES     = 12,
    parameter int SLIP_LIMIT     = 4,
    parameter int ACK_TIMEOUT    = 15
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        fb,
    input  logic        comp_dec,
    input  logic [2:0]  reg_addr,
    input  logic        reg_write,
    input  logic [31:0] reg_wdata,
    output logic [31:0] reg_rdata,
    output logic        en,
    output logic        preset,
    output logic [3:0]  band,
    output logic [4:0]  trim,
    output logic        comp_clk,
    output logic        comp_swap,
    output logic        det_chop
);

    // ---------------------------------------------------------------------------
    // States and register map
    // ---------------------------------------------------------------------------

    typedef enum logic [3:0] {
        IDLE    = 4'd0,
        BIAS    = 4'd1,
        SETTLE  = 4'd2,
        MEASURE = 4'd3,
        LOCK    = 4'd4,
        TRIM    = 4'd5,
        LOAD    = 4'd6,
        RUN     = 4'd7,
        FAIL    = 4'd8,
        CONFIRM = 4'd9
    } state_t;

    localparam logic [2:0] ADDR_CTRL   = 3'd0;
    localparam logic [2:0] ADDR_STATUS = 3'd1;
    localparam logic [2:0] ADDR_BAND   = 3'd2;
    localparam logic [2:0] ADDR_TRIM   = 3'd3;
    localparam logic [2:0] ADDR_COUNT  = 3'd4;
    localparam logic [2:0] ADDR_SEARCH = 3'd5;

    localparam logic [7:0] SETTLE_RESET = 8'd6;   // 10 cycles, 100 ns a decision

    // fb edges expected in a window, both edges of a clock at twice the logic clock
    localparam int SEARCH_COUNT = 4 * SEARCH_CYCLES;
    localparam int LOCK_COUNT   = 4 * LOCK_CYCLES;

    // ---------------------------------------------------------------------------
    // Reset synchroniser
    // ---------------------------------------------------------------------------

    logic [1:0] reset_pipe;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_pipe <= 2'b00;
        else        reset_pipe <= {reset_pipe[0], 1'b1};
    end

    assign reset_n = reset_pipe[1];

    // ---------------------------------------------------------------------------
    // Feedback counter and its handshake
    // ---------------------------------------------------------------------------

    logic        request;
    logic        acknowledge_rise, acknowledge_fall;
    logic        acknowledge_rise_sync, acknowledge_fall_sync;
    logic [15:0] snapshot_rise, snapshot_fall;
    logic        dec_sync;
    logic        count_run;

    // The fb side is held in reset while the sequencer is idle, so that a
    // request left unanswered when fb stopped cannot be taken after a wake.
    // It is released one cycle before en rises, while fb is still stopped.
    ricq_fb_count feedback (
        .fb               (fb),
        .reset_n          (count_run),
        .request          (request),
        .acknowledge_rise (acknowledge_rise),
        .acknowledge_fall (acknowledge_fall),
        .snapshot_rise    (snapshot_rise),
        .snapshot_fall    (snapshot_fall)
    );

    ricq_sync sync_rise (.clk(clk), .reset_n(reset_n), .in(acknowledge_rise), .out(acknowledge_rise_sync));
    ricq_sync sync_fall (.clk(clk), .reset_n(reset_n), .in(acknowledge_fall), .out(acknowledge_fall_sync));
    ricq_sync sync_dec  (.clk(clk), .reset_n(reset_n), .in(comp_dec),         .out(dec_sync));

    // ---------------------------------------------------------------------------
    // Count windows
    // ---------------------------------------------------------------------------

    // Windows follow each other with no gap while window_run is high. Every
    // boundary takes one snapshot, so the count of a window is the difference
    // of two snapshots and a running sum of windows never loses an edge.

    logic        window_run;
    logic [7:0]  window_length;
    logic        window_active;
    logic [7:0]  window_timer;
    logic        waiting;
    logic [3:0]  wait_timer;
    logic        first_boundary;
    logic [15:0] previous_snapshot;
    logic        previous_valid;
    logic        window_done;
    logic [15:0] window_count;
    logic        served;
    logic        boundary;
    logic [15:0] snapshot;

    assign served   = (acknowledge_rise_sync == request) && (acknowledge_fall_sync == request);
    assign boundary = window_run && (!window_active || window_timer == 8'd0);
    assign snapshot = snapshot_rise + snapshot_fall;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            window_active     <= 1'b0;
            window_timer      <= '0;
            request           <= 1'b0;
            waiting           <= 1'b0;
            wait_timer        <= '0;
            first_boundary    <= 1'b0;
            previous_snapshot <= '0;
            previous_valid    <= 1'b0;
            window_done       <= 1'b0;
            window_count      <= '0;
        end else begin
            window_done <= 1'b0;

            if (!window_run) begin
                window_active <= 1'b0;
                waiting       <= 1'b0;
                // en is low whenever the fb side is held in reset
                if (!en) request <= 1'b0;
            end else if (boundary) begin
                request        <= ~request;
                waiting        <= 1'b1;
                wait_timer     <= '0;
                first_boundary <= !window_active;
                window_active  <= 1'b1;
                window_timer   <= window_length - 8'd1;
            end else begin
                window_timer <= window_timer - 8'd1;
            end

            // Snapshot answered, or fb stopped
            if (window_run && !boundary && waiting) begin
                if (served) begin
                    waiting           <= 1'b0;
                    previous_snapshot <= snapshot;
                    previous_valid    <= 1'b1;
                    if (!first_boundary) begin
                        window_done  <= 1'b1;
                        window_count <= previous_valid ? snapshot - previous_snapshot : 16'd0;
                    end
                end else if (wait_timer == 4'(ACK_TIMEOUT)) begin
                    waiting        <= 1'b0;
                    previous_valid <= 1'b0;
                    if (!first_boundary) begin
                        window_done  <= 1'b1;
                        window_count <= 16'd0;
                    end
                end else begin
                    wait_timer <= wait_timer + 4'd1;
                end
            end
        end
    end

    // ---------------------------------------------------------------------------
    // Registers
    // ---------------------------------------------------------------------------

    logic       ctrl_start, ctrl_hold, ctrl_relock, ctrl_band_override, ctrl_trim_override, ctrl_chop;
    logic       ctrl_power_down, ctrl_retrim;
    logic [7:0] ctrl_settle;
    logic [3:0] band_override;
    logic [3:0] band_reach;
    logic [4:0] trim_override;
    logic       write_valid;
    logic       retrim_write;

    state_t      state;
    logic        locked, loss_of_lock, band_fail, trim_fail, lock_fail, register_error, trim_done;
    logic [3:0]  band_code;
    logic [4:0]  trim_code;
    logic [3:0][4:0] search_code;
    logic [15:0] last_count;
    logic [7:0]  slip;

    always_comb begin
        case (reg_addr)
            ADDR_CTRL:   write_valid = reg_wdata[31:16] == '0 && reg_wdata[15:8] != '0;
            ADDR_STATUS: write_valid = (reg_wdata & ~32'h0000_0220) == '0;
            ADDR_BAND:   write_valid = reg_wdata[31:20] == '0 && reg_wdata[15:4] == '0;
            ADDR_TRIM:   write_valid = reg_wdata[31:5] == '0;
            default:     write_valid = 1'b0;
        endcase
    end

    // CTRL.retrim is set here and cleared by the sequencer when a trim starts
    assign retrim_write = reg_write && write_valid && reg_addr == ADDR_CTRL && reg_wdata[7];

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            ctrl_start         <= 1'b1;
            ctrl_hold          <= 1'b0;
            ctrl_relock        <= 1'b1;
            ctrl_band_override <= 1'b0;
            ctrl_trim_override <= 1'b0;
            ctrl_chop          <= 1'b0;
            ctrl_power_down    <= 1'b0;
            ctrl_settle        <= SETTLE_RESET;
            band_override      <= 4'd8;
            band_reach         <= 4'(BAND_REACH);
            trim_override      <= 5'd16;
        end else if (reg_write && write_valid) begin
            case (reg_addr)
                ADDR_CTRL: begin
                    ctrl_start         <= reg_wdata[0];
                    ctrl_hold          <= reg_wdata[1];
                    ctrl_relock        <= reg_wdata[2];
                    ctrl_band_override <= reg_wdata[3];
                    ctrl_trim_override <= reg_wdata[4];
                    ctrl_chop          <= reg_wdata[5];
                    ctrl_power_down    <= reg_wdata[6];
                    ctrl_settle        <= reg_wdata[15:8];
                end
                ADDR_BAND: begin
                    band_override <= reg_wdata[3:0];
                    band_reach    <= reg_wdata[19:16];
                end
                ADDR_TRIM: trim_override <= reg_wdata[4:0];
                default: ;
            endcase
        end
    end

    always_comb begin
        case (reg_addr)
            ADDR_CTRL:   reg_rdata = {16'd0, ctrl_settle, ctrl_retrim, ctrl_power_down, ctrl_chop, ctrl_trim_override,
                                      ctrl_band_override, ctrl_relock, ctrl_hold, ctrl_start};
            ADDR_STATUS: reg_rdata = {21'd0, trim_done, register_error, lock_fail, trim_fail, band_fail,
                                      loss_of_lock, locked, state};
            ADDR_BAND:   reg_rdata = {12'd0, band_reach, 4'd0, band_code, 4'd0, band_override};
            ADDR_TRIM:   reg_rdata = {19'd0, trim_code, 3'd0, trim_override};
            ADDR_COUNT:  reg_rdata = {8'd0, slip, last_count};
            ADDR_SEARCH: reg_rdata = {3'd0, search_code[3], 3'd0, search_code[2],
                                      3'd0, search_code[1], 3'd0, search_code[0]};
            default:     reg_rdata = '0;
        endcase
    end

    // ---------------------------------------------------------------------------
    // Sequencer
    // ---------------------------------------------------------------------------

    logic [7:0]         timer;
    logic [2:0]         band_step;
    logic [3:0]         band_kept;
    logic [3:0]         measured_code;
    logic signed [16:0] measured_error;
    logic [1:0]         good_windows;
    logic [3:0]         lock_tries;
    logic [2:0]         trim_bit;
    logic [1:0]         search;
    logic               lock_lost;
    logic               wake_ready;
    logic               waking;

    logic signed [16:0] search_error, lock_error;
    logic [16:0]        search_distance, measured_distance, lock_distance;
    logic [3:0]         kept_next;
    logic signed [8:0]  slip_next;
    logic [1:0]         last_search;
    logic [4:0]         trim_trial;
    logic               raise;
    logic [6:0]         code_sum;
    logic [4:0]         code_mean;
    logic               trim_at_end;

    // Window errors
    always_comb begin
        search_error      = $signed({1'b0, window_count}) - 17'(SEARCH_COUNT);
        lock_error        = $signed({1'b0, window_count}) - 17'(LOCK_COUNT);
        search_distance   = search_error[16] ? 17'(-search_error) : 17'(search_error);
        measured_distance = measured_error[16] ? 17'(-measured_error) : 17'(measured_error);
        lock_distance     = lock_error[16] ? 17'(-lock_error) : 17'(lock_error);

        // Frequency rises with the band code, so a slow count keeps the trial bit
        kept_next = band_kept | (search_error < 0 ? (4'd8 >> band_step) : 4'd0);

        if (lock_error > 17'sd127)       slip_next = $signed(slip) + 9'sd127;
        else if (lock_error < -17'sd127) slip_next = $signed(slip) - 9'sd127;
        else                             slip_next = $signed(slip) + 9'(lock_error);
        if (slip_next > 9'sd127)  slip_next = 9'sd127;
        if (slip_next < -9'sd127) slip_next = -9'sd127;
    end

    // Trim searches
    always_comb begin
        last_search = ctrl_chop ? 2'd3 : 2'd1;
        trim_trial  = search_code[search] | (5'd1 << trim_bit);
        raise       = dec_sync ^ comp_swap;

        code_sum = ctrl_chop
                 ? 7'(search_code[0]) + 7'(search_code[1]) + 7'(search_code[2]) + 7'(search_code[3]) + 7'd2
                 : 7'(search_code[0]) + 7'(search_code[1]) + 7'd1;
        code_mean = 5'(code_sum >> (ctrl_chop ? 2 : 1));

        // A search that ends at either end code has not converged
        trim_at_end = 1'b0;
        for (int index = 0; index < 4; index++) begin
            if (index <= int'(last_search) && (search_code[index] == 5'd0 || search_code[index] == 5'd31))
                trim_at_end = 1'b1;
        end
    end

    // Entry to the trim searches, after a lock or on a re-trim
    task automatic start_trim();
        state       <= TRIM;
        timer       <= '0;
        trim_bit    <= 3'd4;
        search      <= '0;
        search_code <= '0;
        trim_code   <= 5'd16;
        comp_swap   <= 1'b0;
        det_chop    <= 1'b0;
        trim_done   <= 1'b0;
        trim_fail   <= 1'b0;
        ctrl_retrim <= 1'b0;
    endtask

    // Slip of the running count
    assign lock_lost = locked && window_done && (slip_next >= 9'(SLIP_LIMIT) || slip_next <= -9'(SLIP_LIMIT));

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state          <= IDLE;
            timer          <= '0;
            en             <= 1'b0;
            preset         <= 1'b0;
            window_run     <= 1'b0;
            window_length  <= 8'(SEARCH_CYCLES);
            band_code      <= 4'd8;
            band_step      <= '0;
            band_kept      <= '0;
            measured_code  <= '0;
            measured_error <= '0;
            trim_code      <= 5'd16;
            trim_bit       <= '0;
            search         <= '0;
            search_code    <= {4{5'd16}};
            comp_clk       <= 1'b0;
            comp_swap      <= 1'b0;
            det_chop       <= 1'b0;
            locked         <= 1'b0;
            loss_of_lock   <= 1'b0;
            band_fail      <= 1'b0;
            trim_fail      <= 1'b0;
            lock_fail      <= 1'b0;
            register_error <= 1'b0;
            trim_done      <= 1'b0;
            good_windows   <= '0;
            lock_tries     <= '0;
            last_count     <= '0;
            slip           <= '0;
            count_run      <= 1'b0;
            wake_ready     <= 1'b0;
            waking         <= 1'b0;
            ctrl_retrim    <= 1'b0;
        end else begin

            // Status writes
            if (reg_write && !write_valid) register_error <= 1'b1;
            if (reg_write && write_valid && reg_addr == ADDR_STATUS) begin
                if (reg_wdata[5]) loss_of_lock   <= 1'b0;
                if (reg_wdata[9]) register_error <= 1'b0;
            end

            if (window_done) last_count <= window_count;

            // Lock monitor
            if (locked && window_done) slip <= slip_next[7:0];
            if (lock_lost) begin
                locked       <= 1'b0;
                loss_of_lock <= 1'b1;
            end

            // Start low forgets the last lock, power-down keeps it for a fast wake
            if (!ctrl_start || ctrl_power_down) begin
                state      <= IDLE;
                en         <= 1'b0;
                preset     <= 1'b0;
                window_run <= 1'b0;
                count_run  <= 1'b0;
                locked     <= 1'b0;
                comp_clk   <= 1'b0;
                comp_swap  <= 1'b0;
                det_chop   <= 1'b0;
                if (!ctrl_start) wake_ready <= 1'b0;
            end else if (lock_lost && !ctrl_hold && ctrl_relock) begin

                // Relock in run mode from the band search
                state      <= SETTLE;
                timer      <= 8'(PRESET_CYCLES);
                preset     <= 1'b1;
                window_run <= 1'b0;
                band_step  <= '0;
                band_kept  <= '0;
                band_code  <= 4'd8;
                trim_done  <= 1'b0;
                trim_fail  <= 1'b0;
                comp_clk   <= 1'b0;
                comp_swap  <= 1'b0;
                det_chop   <= 1'b0;
                wake_ready <= 1'b0;
                waking     <= 1'b0;
            end else begin
                case (state)

                    // A fast wake keeps the codes, trim_done and the flags of the last lock
                    IDLE: begin
                        state     <= BIAS;
                        timer     <= 8'(BIAS_CYCLES);
                        count_run <= 1'b1;
                        waking    <= wake_ready;
                        if (!wake_ready) begin
                            band_fail <= 1'b0;
                            trim_fail <= 1'b0;
                            lock_fail <= 1'b0;
                            trim_done <= 1'b0;
                        end
                    end

                    // Bias and preset settle together
                    BIAS: begin
                        en     <= 1'b1;
                        preset <= 1'b1;
                        if (timer == 8'd0) begin
                            state <= SETTLE;
                            timer <= 8'(SETTLE_CYCLES);
                            if (!waking) begin
                                band_step  <= '0;
                                band_kept  <= '0;
                                band_code  <= 4'd8;
                                wake_ready <= 1'b0;
                            end
                        end else begin
                            timer <= timer - 8'd1;
                        end
                    end

                    // Every way into LOCK passes here, so its window counts start afresh
                    SETTLE: begin
                        good_windows <= '0;
                        lock_tries   <= '0;
                        if (timer != 8'd0) begin
                            timer <= timer - 8'd1;
                        end else if (ctrl_band_override) begin
                            state         <= LOCK;
                            preset        <= 1'b0;
                            band_code     <= band_override;
                            window_run    <= 1'b1;
                            window_length <= 8'(LOCK_CYCLES);
                        end else if (waking) begin
                            state         <= CONFIRM;
                            window_run    <= 1'b1;
                            window_length <= 8'(SEARCH_CYCLES);
                        end else begin
                            state         <= MEASURE;
                            window_run    <= 1'b1;
                            window_length <= 8'(SEARCH_CYCLES);
                        end
                    end

                    // Band search, one window a code
                    MEASURE: begin
                        if (window_done) begin
                            window_run <= 1'b0;
                            if (band_step < 3'd3) begin
                                band_kept      <= kept_next;
                                band_code      <= kept_next | (4'd4 >> band_step);
                                band_step      <= band_step + 3'd1;
                                state          <= SETTLE;
                                timer          <= 8'(SETTLE_CYCLES);
                            end else if (band_step == 3'd3) begin
                                band_kept      <= kept_next;
                                measured_code  <= band_code;
                                measured_error <= search_error;
                                band_step      <= 3'd4;
                                if (kept_next == 4'd15) begin
                                    state     <= LOCK;
                                    band_code <= 4'd15;
                                    if (search_distance > 17'(band_reach)) begin
                                        state     <= FAIL;
                                        band_fail <= 1'b1;
                                    end
                                end else begin
                                    state     <= SETTLE;
                                    timer     <= 8'(SETTLE_CYCLES);
                                    band_code <= (kept_next == band_code) ? band_code + 4'd1 : kept_next;
                                end
                            end else begin

                                // Nearer of the last two codes, then the end-code reach
                                state <= LOCK;
                                if (measured_distance < search_distance) begin
                                    band_code <= measured_code;
                                    if ((measured_code == 4'd0 || measured_code == 4'd15)
                                            && measured_distance > 17'(band_reach)) begin
                                        state     <= FAIL;
                                        band_fail <= 1'b1;
                                    end
                                end else if ((band_code == 4'd0 || band_code == 4'd15)
                                            && search_distance > 17'(band_reach)) begin
                                    state     <= FAIL;
                                    band_fail <= 1'b1;
                                end
                            end
                        end
                    end

                    // Fast wake, one window at the stored band. Beyond the reach the band
                    // search runs from its first trial, as after a cold start's bias wait.
                    CONFIRM: begin
                        if (window_done) begin
                            waking <= 1'b0;
                            if (search_distance <= 17'(band_reach)) begin
                                state <= LOCK;
                            end else begin
                                state      <= SETTLE;
                                timer      <= 8'(SETTLE_CYCLES);
                                window_run <= 1'b0;
                                band_step  <= '0;
                                band_kept  <= '0;
                                band_code  <= 4'd8;
                                wake_ready <= 1'b0;
                                trim_done  <= 1'b0;
                                trim_fail  <= 1'b0;
                            end
                        end
                    end

                    // Loop closed, two good windows in a row
                    LOCK: begin
                        preset        <= 1'b0;
                        window_run    <= 1'b1;
                        window_length <= 8'(LOCK_CYCLES);
                        if (window_done && !locked) begin
                            lock_tries <= lock_tries + 4'd1;
                            if (lock_distance <= 17'(LOCK_TOLERANCE)) begin
                                good_windows <= good_windows + 2'd1;
                                if (good_windows == 2'(LOCK_WINDOWS - 1)) begin
                                    locked     <= 1'b1;
                                    slip       <= '0;
                                    wake_ready <= 1'b1;

                                    // A fast wake keeps the trim it had, unless it was cut short or a re-trim is asked
                                    if (ctrl_trim_override || (trim_done && !ctrl_retrim)) begin
                                        state <= RUN;
                                    end else begin
                                        start_trim();
                                    end
                                end
                            end else begin
                                good_windows <= '0;
                                if (lock_tries == 4'(LOCK_TRIES - 1)) begin
                                    state      <= FAIL;
                                    lock_fail  <= 1'b1;
                                    wake_ready <= 1'b0;
                                end
                            end
                        end
                    end

                    // Interleaved trim searches, one decision every ctrl_settle + 4 cycles
                    TRIM: begin
                        timer <= timer + 8'd1;
                        // The swapped search also chops the detector, so the mean of the two
                        // codes cancels the detector's offset as well as the comparator's.
                        if (timer == 8'd0) begin
                            trim_code <= trim_trial;
                            comp_swap <= search[0];
                            det_chop  <= ctrl_chop ? search[1] : search[0];
                        end
                        if (timer == ctrl_settle)        comp_clk <= 1'b1;
                        if (timer == ctrl_settle + 8'd2) comp_clk <= 1'b0;
                        if (timer == ctrl_settle + 8'd3) begin
                            timer <= '0;
                            if (raise) search_code[search] <= trim_trial;
                            if (search == last_search) begin
                                search   <= '0;
                                trim_bit <= trim_bit - 3'd1;
                                if (trim_bit == 3'd0) state <= LOAD;
                            end else begin
                                search <= search + 2'd1;
                            end
                        end
                    end

                    // The mean is loaded on a trim failure too. An end code sits 12 to 15 deg
                    // from quadrature, and the mean of the codes is the nearest bound the
                    // searches give.
                    LOAD: begin
                        state     <= RUN;
                        comp_swap <= 1'b0;
                        det_chop  <= 1'b0;
                        trim_done <= 1'b1;
                        trim_code <= code_mean;
                        trim_fail <= trim_at_end;
                    end

                    // Re-trim, with the band, the loop and the slip watch left running
                    RUN: begin
                        if (locked && ctrl_retrim && !ctrl_trim_override) start_trim();
                    end

                    FAIL: begin
                        window_run <= 1'b0;
                    end

                    default: state <= IDLE;
                endcase
            end

            // A request written as a trim starts is kept for the next one
            if (retrim_write) ctrl_retrim <= 1'b1;
        end
    end

    // ---------------------------------------------------------------------------
    // Outputs
    // ---------------------------------------------------------------------------

    assign band = ctrl_band_override ? band_override : band_code;
    assign trim = ctrl_trim_override ? trim_override : trim_code;

endmodule
