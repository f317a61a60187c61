// ---------------------------------------------------------------------------
// pll_sequencer.sv    power-up, calibration, acquisition and lock
// ---------------------------------------------------------------------------
module pll_sequencer #(
    parameter int         COUNT_WIDTH   = 12,
    parameter logic [4:0] RATIO_DEFAULT = 5'd14
) (
    input  logic                   clk,
    input  logic                   rst_n,
    input  logic [COUNT_WIDTH-1:0] mon8_count,
    input  logic                   enable,
    input  logic                   restart,
    input  logic [4:0]             divide_ratio,
    input  logic                   manual_band,
    input  logic                   manual_trim,
    input  logic [2:0]             manual_band_value,
    input  logic [2:0]             manual_trim_value,
    input  logic [2:0]             start_code,
    input  logic [7:0]             start_cycles,
    input  logic [15:0]            gain,
    input  logic                   monitor_fault,
    output logic [3:0]             state,
    output logic                   pd,
    output logic                   hold,
    output logic                   pre,
    output logic [2:0]             sel,
    output logic [2:0]             band,
    output logic [2:0]             trim,
    output logic [2:0]             m,
    output logic [1:0]             a,
    output logic                   div_rst,
    output logic [4:0]             active_ratio,
    output logic                   lock,
    output logic                   lock_lost,
    output logic                   no_clock,
    output logic                   cal_fail,
    output logic [11:0]            trim_difference
);

    // -----------------------------------------------------------------------
    // States and sources
    // -----------------------------------------------------------------------
    localparam logic [3:0] IDLE        = 4'd0;
    localparam logic [3:0] POWER_UP    = 4'd1;
    localparam logic [3:0] BAND_SEARCH = 4'd2;
    localparam logic [3:0] ACCEPT      = 4'd3;
    localparam logic [3:0] TRIM        = 4'd4;
    localparam logic [3:0] TRIM_CODE   = 4'd5;
    localparam logic [3:0] ACQUIRE     = 4'd6;
    localparam logic [3:0] LOCKED      = 4'd7;
    localparam logic [3:0] TRACK       = 4'd8;
    localparam logic [3:0] CAL_FAIL    = 4'd9;

    localparam logic [2:0] VCTRL    = 3'b000;
    localparam logic [2:0] VACC_LO  = 3'b001;
    localparam logic [2:0] VMID     = 3'b010;
    localparam logic [2:0] VACC_HI  = 3'b011;
    localparam logic [2:0] VTRIM_LO = 3'b100;
    localparam logic [2:0] VTRIM_HI = 3'b101;

    // -----------------------------------------------------------------------
    // Step lengths in reference cycles
    // -----------------------------------------------------------------------
    localparam logic [7:0]  POWER_UP_SETTLE  = 8'd64;
    localparam logic [7:0]  POWER_UP_WINDOW  = 8'd16;
    localparam logic [10:0] POWER_UP_TIMEOUT = 11'd1024;
    localparam logic [7:0]  SEARCH_SETTLE    = 8'd8;
    localparam logic [7:0]  SEARCH_WINDOW    = 8'd16;
    localparam logic [7:0]  TRIM_SETTLE      = 8'd8;
    localparam logic [7:0]  TRIM_WINDOW      = 8'd128;
    localparam logic [7:0]  ACQUIRE_SETTLE   = 8'd96;
    localparam logic [7:0]  LOCK_WINDOW      = 8'd32;
    localparam logic [4:0]  ACQUIRE_WINDOWS  = 5'd31;
    localparam logic [2:0]  BAND_START       = 3'd4;
    localparam logic [2:0]  TRIM_START       = 3'd3;

    // -----------------------------------------------------------------------
    // Registers
    // -----------------------------------------------------------------------
    logic [2:0]             source;
    logic [4:0]             ratio;

    logic                   meas_active;
    logic                   meas_counting;
    logic [7:0]             meas_timer;
    logic [7:0]             meas_length;
    logic [COUNT_WIDTH-1:0] snapshot;

    logic [10:0]            powerup_timer;
    logic [COUNT_WIDTH-1:0] previous_count;
    logic                   previous_nonzero;

    logic [2:0]             sar_value;
    logic [1:0]             sar_bit;
    logic                   neighbour_step;
    logic [COUNT_WIDTH-1:0] low_count;
    logic [COUNT_WIDTH-1:0] high_count;
    logic [2:0]             high_band;
    logic                   high_valid;

    logic                   accept_phase;
    logic [COUNT_WIDTH-1:0] accept_low;
    logic                   neighbour_tried;
    logic                   search_repeated;

    logic                   trim_phase;
    logic [COUNT_WIDTH-1:0] trim_low;
    logic [2:0]             code_index;
    logic [2:0]             code_value;

    logic [4:0]             window_index;
    logic [1:0]             good_run;
    logic [1:0]             bad_run;

    logic [2:0]             code;
    logic                   start_phase;
    logic [7:0]             start_left;

    // -----------------------------------------------------------------------
    // Window arithmetic
    // -----------------------------------------------------------------------
    logic                   meas_done;
    logic [COUNT_WIDTH-1:0] window_count;
    logic [COUNT_WIDTH-1:0] twice_ratio;
    logic [COUNT_WIDTH-1:0] four_ratio;
    logic [COUNT_WIDTH-1:0] lock_error;
    logic                   window_good;
    logic                   window_bad;
    logic                   search_pass;
    logic [2:0]             sar_next;
    logic [COUNT_WIDTH-1:0] low_next;
    logic [COUNT_WIDTH-1:0] high_next;
    logic [2:0]             high_band_next;
    logic                   high_valid_next;

    function automatic logic [COUNT_WIDTH-1:0] distance(input logic [COUNT_WIDTH-1:0] count,
                                                        input logic [COUNT_WIDTH-1:0] target);
        return (count >= target) ? count - target : target - count;
    endfunction

    assign meas_done    = meas_active && meas_counting && (meas_timer == 8'd0);
    assign window_count = mon8_count - snapshot;
    assign twice_ratio  = COUNT_WIDTH'({ratio, 1'b0});
    assign four_ratio   = COUNT_WIDTH'({ratio, 2'b00});
    assign lock_error   = distance(window_count, four_ratio);
    assign window_good  = lock_error <= COUNT_WIDTH'(1);
    assign window_bad   = lock_error >= COUNT_WIDTH'(3);

    // Band search bookkeeping
    assign search_pass     = window_count <= twice_ratio;
    assign sar_next        = search_pass ? band : sar_value;
    assign low_next        = search_pass ? window_count : low_count;
    assign high_next       = search_pass ? high_count : window_count;
    assign high_band_next  = search_pass ? high_band : band;
    assign high_valid_next = high_valid || !search_pass;

    // -----------------------------------------------------------------------
    // Trim code comparison
    // -----------------------------------------------------------------------
    // Thresholds are 1.25^(k + 0.5) in Q3.10, rounded, so each is within
    // 0.05% of its exact value. G is UQ8.8 and is shifted to match.
    function automatic logic [12:0] trim_threshold(input logic [2:0] index);
        case (index)
            3'd0:    return 13'd1145;
            3'd1:    return 13'd1431;
            3'd2:    return 13'd1789;
            3'd3:    return 13'd2236;
            3'd4:    return 13'd2795;
            3'd5:    return 13'd3494;
            default: return 13'd4367;
        endcase
    endfunction

    logic [24:0] difference_product;
    logic [20:0] gain_product;
    logic [24:0] gain_target;
    logic        code_above;

    assign difference_product = 25'(trim_difference) * 25'(trim_threshold(code_index));
    assign gain_product       = 21'(gain) * 21'(ratio);
    assign gain_target        = {2'b00, gain_product, 2'b00};
    assign code_above         = difference_product < gain_target;

    // -----------------------------------------------------------------------
    // Step helpers
    // -----------------------------------------------------------------------
    task automatic start_measure(input logic [7:0] settle, input logic [7:0] length);
        meas_active   <= 1'b1;
        meas_counting <= 1'b0;
        meas_timer    <= settle - 8'd1;
        meas_length   <= length;
    endtask

    task automatic next_window();
        meas_timer <= meas_length - 8'd1;
        snapshot   <= mon8_count;
    endtask

    // The start code drives the pump for the first start_cycles pairs after
    // hold falls, and the code takes over on the reference edge after them.
    task automatic start_acquire(input logic [2:0] acquire_code);
        state        <= ACQUIRE;
        source       <= VCTRL;
        window_index <= 5'd0;
        good_run     <= 2'd0;
        bad_run      <= 2'd0;
        code         <= acquire_code;
        trim         <= (start_cycles == 8'd0) ? acquire_code : start_code;
        start_phase  <= start_cycles != 8'd0;
        start_left   <= start_cycles;
        start_measure(ACQUIRE_SETTLE, LOCK_WINDOW);
    endtask

    task automatic start_trim();
        if (manual_trim) begin
            start_acquire(manual_trim_value);
        end else begin
            state      <= TRIM;
            source     <= VTRIM_LO;
            trim_phase <= 1'b0;
            start_measure(TRIM_SETTLE, TRIM_WINDOW);
        end
    endtask

    task automatic start_accept(input logic [2:0] accept_band);
        state        <= ACCEPT;
        band         <= accept_band;
        source       <= VACC_LO;
        accept_phase <= 1'b0;
        start_measure(SEARCH_SETTLE, SEARCH_WINDOW);
    endtask

    task automatic start_search();
        lock            <= 1'b0;
        cal_fail        <= 1'b0;
        neighbour_tried <= 1'b0;
        source          <= VMID;
        if (manual_band) begin
            band <= manual_band_value;
            start_trim();
        end else begin
            state          <= BAND_SEARCH;
            band           <= BAND_START;
            sar_value      <= 3'd0;
            sar_bit        <= 2'd2;
            neighbour_step <= 1'b0;
            high_valid     <= 1'b0;
            start_measure(SEARCH_SETTLE, SEARCH_WINDOW);
        end
    endtask

    task automatic start_power_up();
        state            <= POWER_UP;
        band             <= BAND_START;
        source           <= VMID;
        ratio            <= divide_ratio;
        lock             <= 1'b0;
        no_clock         <= 1'b0;
        cal_fail         <= 1'b0;
        search_repeated  <= 1'b0;
        powerup_timer    <= 11'd0;
        previous_nonzero <= 1'b0;
        start_measure(POWER_UP_SETTLE, POWER_UP_WINDOW);
    endtask

    // -----------------------------------------------------------------------
    // Sequence
    // -----------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state            <= IDLE;
            source           <= VMID;
            ratio            <= RATIO_DEFAULT;
            band             <= BAND_START;
            trim             <= TRIM_START;
            lock             <= 1'b0;
            lock_lost        <= 1'b0;
            no_clock         <= 1'b0;
            cal_fail         <= 1'b0;
            meas_active      <= 1'b0;
            meas_counting    <= 1'b0;
            meas_timer       <= 8'd0;
            meas_length      <= 8'd0;
            snapshot         <= '0;
            powerup_timer    <= 11'd0;
            previous_count   <= '0;
            previous_nonzero <= 1'b0;
            sar_value        <= 3'd0;
            sar_bit          <= 2'd0;
            neighbour_step   <= 1'b0;
            low_count        <= '0;
            high_count       <= '0;
            high_band        <= 3'd0;
            high_valid       <= 1'b0;
            accept_phase     <= 1'b0;
            accept_low       <= '0;
            neighbour_tried  <= 1'b0;
            search_repeated  <= 1'b0;
            trim_phase       <= 1'b0;
            trim_low         <= '0;
            trim_difference  <= 12'd0;
            code_index       <= 3'd0;
            code_value       <= 3'd0;
            window_index     <= 5'd0;
            good_run         <= 2'd0;
            bad_run          <= 2'd0;
            code             <= TRIM_START;
            start_phase      <= 1'b0;
            start_left       <= 8'd0;
        end else begin
            lock_lost <= 1'b0;

            // start code, counted from the first pair after hold falls
            if (start_phase && !div_rst) begin
                if (start_left == 8'd0 || state != ACQUIRE) begin
                    trim        <= code;
                    start_phase <= 1'b0;
                end else begin
                    start_left <= start_left - 8'd1;
                end
            end

            // measurement timer
            if (meas_timer != 8'd0) begin
                meas_timer <= meas_timer - 8'd1;
            end else if (meas_active && !meas_counting) begin
                meas_counting <= 1'b1;
                meas_timer    <= meas_length - 8'd1;
                snapshot      <= mon8_count;
            end

            case (state)
                IDLE: begin
                    ratio <= divide_ratio;
                    if (enable)
                        start_power_up();
                end

                // Wait for a steady ring
                // The ring can stay silent until vaux arrives, so the wait goes
                // on after the timeout and no_clock only reports it.
                POWER_UP: begin
                    ratio <= divide_ratio;
                    if (powerup_timer == POWER_UP_TIMEOUT - 11'd1)
                        no_clock <= 1'b1;
                    else
                        powerup_timer <= powerup_timer + 11'd1;

                    if (meas_done) begin
                        next_window();
                        previous_count   <= window_count;
                        previous_nonzero <= window_count != '0;
                        if (window_count != '0 && previous_nonzero &&
                            distance(window_count, previous_count) <= COUNT_WIDTH'(1)) begin
                            no_clock <= 1'b0;
                            start_search();
                        end
                    end
                end

                // Binary search at vmid, then the nearer of the bracketing pair
                BAND_SEARCH: if (meas_done) begin
                    if (neighbour_step) begin
                        start_accept(distance(window_count, twice_ratio) <= distance(high_count, twice_ratio)
                                     ? 3'd0 : high_band);
                    end else begin
                        sar_value  <= sar_next;
                        low_count  <= low_next;
                        high_count <= high_next;
                        high_band  <= high_band_next;
                        high_valid <= high_valid_next;
                        if (sar_bit != 2'd0) begin
                            sar_bit <= sar_bit - 2'd1;
                            band    <= sar_next | (3'b001 << (sar_bit - 2'd1));
                            start_measure(SEARCH_SETTLE, SEARCH_WINDOW);
                        end else if (sar_next == 3'd0 && !search_pass) begin
                            neighbour_step <= 1'b1;
                            band           <= 3'd0;
                            start_measure(SEARCH_SETTLE, SEARCH_WINDOW);
                        end else if (!high_valid_next) begin
                            start_accept(sar_next);
                        end else begin
                            start_accept(distance(low_next, twice_ratio) <= distance(high_next, twice_ratio)
                                         ? sar_next : high_band_next);
                        end
                    end
                end

                // 2N must lie between the counts at vacc_lo and vacc_hi
                ACCEPT: if (meas_done) begin
                    if (!accept_phase) begin
                        accept_low   <= window_count;
                        accept_phase <= 1'b1;
                        source       <= VACC_HI;
                        start_measure(SEARCH_SETTLE, SEARCH_WINDOW);
                    end else if (accept_low <= twice_ratio && window_count >= twice_ratio) begin
                        start_trim();
                    end else if (!neighbour_tried) begin
                        neighbour_tried <= 1'b1;
                        if (twice_ratio < accept_low)
                            start_accept(band == 3'd0 ? 3'd0 : band - 3'd1);
                        else
                            start_accept(band == 3'd7 ? 3'd7 : band + 3'd1);
                    end else if (!search_repeated) begin
                        search_repeated <= 1'b1;
                        start_search();
                    end else begin
                        state       <= CAL_FAIL;
                        source      <= VMID;
                        cal_fail    <= 1'b1;
                        meas_active <= 1'b0;
                    end
                end

                TRIM: if (meas_done) begin
                    if (!trim_phase) begin
                        trim_low   <= window_count;
                        trim_phase <= 1'b1;
                        source     <= VTRIM_HI;
                        start_measure(TRIM_SETTLE, TRIM_WINDOW);
                    end else begin
                        trim_difference <= (window_count > trim_low) ? 12'(window_count - trim_low) : 12'd0;
                        state           <= TRIM_CODE;
                        source          <= VMID;
                        code_index      <= 3'd0;
                        code_value      <= 3'd0;
                        meas_active     <= 1'b0;
                    end
                end

                // One threshold a cycle, k = 0 to 6
                TRIM_CODE: begin
                    code_index <= code_index + 3'd1;
                    code_value <= code_value + {2'b00, code_above};
                    if (code_index == 3'd6)
                        start_acquire(code_value + {2'b00, code_above});
                end

                ACQUIRE: if (meas_done) begin
                    next_window();
                    window_index <= window_index + 5'd1;
                    if (window_good && good_run == 2'd2) begin
                        state    <= LOCKED;
                        lock     <= 1'b1;
                        good_run <= 2'd0;
                        bad_run  <= 2'd0;
                    end else begin
                        good_run <= window_good ? good_run + 2'd1 : 2'd0;
                        if (window_index == ACQUIRE_WINDOWS) begin
                            search_repeated <= 1'b0;
                            start_search();
                        end
                    end
                end

                LOCKED: if (meas_done) begin
                    next_window();
                    if (window_bad) begin
                        state        <= TRACK;
                        lock         <= 1'b0;
                        lock_lost    <= 1'b1;
                        bad_run      <= 2'd1;
                        good_run     <= 2'd0;
                        window_index <= 5'd0;
                    end
                end

                // Lock lost, loop still closed
                // A count that stays 2 away from 4N is neither good nor bad, so
                // the window limit of acquire applies here as well.
                TRACK: if (meas_done) begin
                    next_window();
                    window_index <= window_index + 5'd1;
                    if (window_index == ACQUIRE_WINDOWS && !(window_good && good_run == 2'd2)) begin
                        search_repeated <= 1'b0;
                        start_search();
                    end else if (window_good) begin
                        bad_run <= 2'd0;
                        if (good_run == 2'd2) begin
                            state    <= LOCKED;
                            lock     <= 1'b1;
                            good_run <= 2'd0;
                        end else begin
                            good_run <= good_run + 2'd1;
                        end
                    end else begin
                        good_run <= 2'd0;
                        if (window_bad) begin
                            if (bad_run == 2'd3) begin
                                search_repeated <= 1'b0;
                                start_search();
                            end else begin
                                bad_run <= bad_run + 2'd1;
                            end
                        end
                    end
                end

                CAL_FAIL: ;

                default: begin
                    state       <= IDLE;
                    meas_active <= 1'b0;
                end
            endcase

            // Overrides, lowest priority first
            if (monitor_fault && (state == LOCKED || state == TRACK)) begin
                search_repeated <= 1'b0;
                start_search();
            end

            if (divide_ratio != ratio && state != IDLE && state != POWER_UP) begin
                ratio           <= divide_ratio;
                search_repeated <= 1'b0;
                start_search();
            end

            if (restart && state != IDLE)
                start_power_up();

            if (!enable) begin
                state       <= IDLE;
                source      <= VMID;
                lock        <= 1'b0;
                meas_active <= 1'b0;
            end
        end

    // -----------------------------------------------------------------------
    // Control pins
    // -----------------------------------------------------------------------
    logic loop_closed;

    assign loop_closed  = (state == ACQUIRE) || (state == LOCKED) || (state == TRACK);
    assign sel          = source;
    assign active_ratio = ratio;

    // hold falls with div_rst. The held dividers give their first div edge N
    // ring periods after the release, near the next reference edge, so the
    // released PFD sees no divider edge before it. M and A only move while
    // div_rst is already high, so pll_count never sees a partial M and A.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            pd      <= 1'b1;
            hold    <= 1'b1;
            pre     <= 1'b0;
            div_rst <= 1'b1;
            m       <= (RATIO_DEFAULT >= 5'd16) ? 3'd4 : 3'd3;
            a       <= (RATIO_DEFAULT >= 5'd16) ? 2'd0 : 2'(RATIO_DEFAULT - 5'd12);
        end else begin
            pd      <= state == IDLE;
            hold    <= !loop_closed;
            pre     <= !loop_closed && state != IDLE;
            div_rst <= !loop_closed;
            if (div_rst) begin
                m <= (ratio >= 5'd16) ? 3'd4 : 3'd3;
                a <= (ratio >= 5'd16) ? 2'd0 : 2'(ratio - 5'd12);
            end
        end

endmodule
