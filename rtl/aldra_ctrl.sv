// ==============================================================================
// aldra_ctrl.sv         Calibration, lock detection and registers
// ==============================================================================

module aldra_ctrl #(
    parameter int COUNT_BITS = 14
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       fb,
    input  logic       amp_hi,

    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,

    output logic       bias_en,
    output logic       vco_en,
    output logic       cp_en,
    output logic       hold,
    output logic [4:0] band,
    output logic [3:0] gm,

    output logic       cal_done,
    output logic       cal_fail,
    output logic       lock,
    output logic       lol
);

    // --------------------------------------------------------------------------
    // Constants
    // --------------------------------------------------------------------------

    localparam logic [15:0] BIAS_CYCLES   = 16'd200;    // 2 us of bias start-up
    localparam logic [15:0] START_TIMEOUT = 16'd1024;   // amp_hi must rise within this
    localparam logic [15:0] SETTLE_CYCLES = 16'd16;     // after each band change
    localparam logic [16:0] SYNC_CYCLES   = 17'd2;
    localparam logic [3:0]  LARGEST_SHIFT = 4'd12;

    localparam logic [4:0] BAND_START = 5'd16;
    localparam logic [4:0] BAND_TOP   = 5'd31;
    localparam logic [3:0] GM_TOP     = 4'd15;

    typedef enum logic [3:0] {
        BIAS      = 4'd0,
        START     = 4'd1,
        SEARCH    = 4'd2,
        COMPARE   = 4'd3,
        TRIM_DOWN = 4'd4,
        TRIM_UP   = 4'd5,
        TRACK     = 4'd6,
        HOLD      = 4'd7,
        FAIL      = 4'd8
    } state_type;

    typedef enum logic [1:0] {
        NO_FAULT       = 2'd0,
        NO_AMPLITUDE   = 2'd1,
        AMPLITUDE_LOST = 2'd2,
        BAND_MISSED    = 2'd3
    } cause_type;

    // --------------------------------------------------------------------------
    // Reset, released in step with clk
    // --------------------------------------------------------------------------

    logic [1:0] reset_pipe;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_pipe <= 2'b00;
        else        reset_pipe <= {reset_pipe[0], 1'b1};
    end

    assign reset_n = reset_pipe[1];

    // --------------------------------------------------------------------------
    // Registers
    // --------------------------------------------------------------------------

    logic        start, manual, lol_clear;
    logic        bias_enable, vco_enable, pump_enable;
    logic [4:0]  band_manual;
    logic [3:0]  gm_manual, gm_margin;
    logic [3:0]  search_shift, compare_shift, lock_shift;
    logic [7:0]  band_limit, band_error;
    logic [15:0] trim_wait, hold_time;
    cause_type   fail_cause;
    state_type   state;

    aldra_regs registers (
        .clk, .reset_n,
        .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
        .start, .manual, .bias_enable, .vco_enable, .pump_enable,
        .band_manual, .gm_manual, .gm_margin,
        .search_shift, .compare_shift, .lock_shift,
        .band_limit, .trim_wait, .hold_time, .lol_clear,
        .cal_done, .cal_fail, .fail_cause(fail_cause), .lock, .lol,
        .band, .gm, .band_error, .state(state)
    );

    // --------------------------------------------------------------------------
    // Divider count and its crossing
    // --------------------------------------------------------------------------

    logic [COUNT_BITS-1:0] fb_gray, fb_gray_fall, fb_gray_rise;
    logic [COUNT_BITS-1:0] fb_count, ref_count, count_difference;

    aldra_fb_count #(.BITS(COUNT_BITS)) fb_counter (.fb, .rst_n, .gray(fb_gray));

    function automatic logic [COUNT_BITS-1:0] gray_to_binary(input logic [COUNT_BITS-1:0] gray);
        logic [COUNT_BITS-1:0] binary;
        binary[COUNT_BITS-1] = gray[COUNT_BITS-1];
        for (int bit_index = COUNT_BITS - 2; bit_index >= 0; bit_index--)
            binary[bit_index] = binary[bit_index + 1] ^ gray[bit_index];
        return binary;
    endfunction

    // In lock every fb edge lies within a few hundred picoseconds of the rising
    // edge of clk, so the falling edge samples a settled Gray count and the
    // difference below is exact. Off lock a sample can resolve either way, which
    // moves a count by one at most.
    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) fb_gray_fall <= '0;
        else          fb_gray_fall <= fb_gray;
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            fb_gray_rise     <= '0;
            fb_count         <= '0;
            ref_count        <= '0;
            count_difference <= '0;
        end else begin
            fb_gray_rise     <= fb_gray_fall;
            fb_count         <= gray_to_binary(fb_gray_rise);
            ref_count        <= ref_count + 1'b1;
            count_difference <= ref_count - fb_count;
        end
    end

    // --------------------------------------------------------------------------
    // Amplitude flag
    // --------------------------------------------------------------------------

    logic amplitude_high;

    aldra_sync amplitude_sync (.clk, .reset_n, .in(amp_hi), .out(amplitude_high));

    // --------------------------------------------------------------------------
    // Window lengths and measurement
    // --------------------------------------------------------------------------

    function automatic logic [15:0] window_length(input logic [3:0] shift);
        return 16'd1 << ((shift > LARGEST_SHIFT) ? LARGEST_SHIFT : shift);
    endfunction

    logic [15:0]           timer, stable_count;
    logic                  counting, second_pass;
    logic [4:0]            mask, centre, best_band, chosen_band;
    logic [1:0]            candidate;
    logic [COUNT_BITS-1:0] fb_start, measured, lock_reference;
    logic [15:0]           measure_length, lock_length;
    logic                  settle_end, window_end, keep, better;
    logic [4:0]            kept_code;
    logic signed [COUNT_BITS+1:0] error, best_error, chosen_error;
    logic [COUNT_BITS:0]   magnitude, best_magnitude, chosen_magnitude;
    logic                  trim_done, hold_done, manual_change;
    logic [4:0]            gm_raised;

    assign measure_length = (state == SEARCH) ? window_length(search_shift)
                                              : window_length(compare_shift);
    assign lock_length    = window_length(lock_shift) << 2;
    assign settle_end     = !counting && timer == SETTLE_CYCLES - 1'b1;
    assign window_end     = counting && timer == measure_length - 1'b1;
    assign measured       = fb_count - fb_start;

    // Binary search step
    assign keep      = {2'b00, measured} >= measure_length;
    assign kept_code = keep ? band : (band & ~mask);

    // Neighbour comparison
    assign error     = $signed({2'b00, measured}) - $signed({2'b00, measure_length[COUNT_BITS-1:0]});
    assign magnitude = error[COUNT_BITS+1] ? COUNT_BITS'(0) - error[COUNT_BITS:0] : error[COUNT_BITS:0];
    assign better    = candidate == 2'd0 || magnitude < best_magnitude;

    assign chosen_band      = better ? band      : best_band;
    assign chosen_error     = better ? error     : best_error;
    assign chosen_magnitude = better ? magnitude : best_magnitude;

    // Waits counted from the step, with the synchroniser's delay added
    assign trim_done = {1'b0, timer} + 17'd1 >= {1'b0, trim_wait} + SYNC_CYCLES;
    assign hold_done = {1'b0, timer} + 17'd1 >= {1'b0, hold_time};
    assign gm_raised = {1'b0, gm} + {1'b0, gm_margin};

    assign manual_change = manual && (band_manual != band || gm_manual != gm);

    // --------------------------------------------------------------------------
    // Sequencer
    // --------------------------------------------------------------------------

    logic bias_on, vco_on, pump_on, hold_on;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state          <= BIAS;
            timer          <= '0;
            counting       <= 1'b0;
            second_pass    <= 1'b0;
            mask           <= '0;
            centre         <= BAND_START;
            candidate      <= '0;
            best_band      <= BAND_START;
            best_error     <= '0;
            best_magnitude <= '0;
            fb_start       <= '0;
            lock_reference <= '0;
            stable_count   <= '0;
            bias_on        <= 1'b0;
            vco_on         <= 1'b0;
            pump_on        <= 1'b0;
            hold_on        <= 1'b1;
            band           <= BAND_START;
            gm             <= GM_TOP;
            cal_done       <= 1'b0;
            cal_fail       <= 1'b0;
            fail_cause     <= NO_FAULT;
            lock           <= 1'b0;
            lol            <= 1'b0;
        end else if (start) begin
            state       <= BIAS;
            timer       <= '0;
            counting    <= 1'b0;
            second_pass <= 1'b0;
            vco_on      <= 1'b0;
            pump_on     <= 1'b0;
            hold_on     <= 1'b1;
            band        <= BAND_START;
            gm          <= GM_TOP;
            cal_done    <= 1'b0;
            cal_fail    <= 1'b0;
            fail_cause  <= NO_FAULT;
            lock        <= 1'b0;
            lol         <= 1'b0;
        end else begin
            timer <= timer + 1'b1;
            if (lol_clear) lol <= 1'b0;

            case (state)

                // Bias start-up
                BIAS: begin
                    bias_on <= 1'b1;
                    if (timer == BIAS_CYCLES - 1'b1) begin
                        state  <= START;
                        timer  <= '0;
                        vco_on <= 1'b1;
                        band   <= manual ? band_manual : BAND_START;
                        gm     <= manual ? gm_manual   : GM_TOP;
                    end
                end

                // Oscillator start at the largest gm, vctrl pulled to vmid
                START: begin
                    if (hold_done && manual) begin
                        state          <= TRACK;
                        cal_done       <= 1'b1;
                        hold_on        <= 1'b0;
                        pump_on        <= 1'b1;
                        lock_reference <= count_difference;
                        stable_count   <= '0;
                    end else if (hold_done && amplitude_high) begin
                        state    <= SEARCH;
                        timer    <= '0;
                        counting <= 1'b0;
                        band     <= BAND_START;
                        mask     <= BAND_START;
                    end else if (hold_done && timer >= START_TIMEOUT - 1'b1) begin
                        state      <= FAIL;
                        fail_cause <= NO_AMPLITUDE;
                    end
                end

                // Binary search on short windows, higher code lower frequency
                SEARCH: begin
                    if (settle_end) begin
                        counting <= 1'b1;
                        timer    <= '0;
                        fb_start <= fb_count;
                    end else if (window_end) begin
                        counting <= 1'b0;
                        timer    <= '0;
                        if (mask[0]) begin
                            state     <= COMPARE;
                            centre    <= kept_code;
                            band      <= kept_code;
                            candidate <= 2'd0;
                        end else begin
                            band <= kept_code | (mask >> 1);
                            mask <= mask >> 1;
                        end
                    end
                end

                // Result and both neighbours on long windows
                COMPARE: begin
                    if (settle_end) begin
                        counting <= 1'b1;
                        timer    <= '0;
                        fb_start <= fb_count;
                    end else if (window_end) begin
                        counting       <= 1'b0;
                        timer          <= '0;
                        best_band      <= chosen_band;
                        best_error     <= chosen_error;
                        best_magnitude <= chosen_magnitude;
                        if (candidate == 2'd0 && centre != 5'd0) begin
                            candidate <= 2'd1;
                            band      <= centre - 1'b1;
                        end else if (candidate != 2'd2 && centre != BAND_TOP) begin
                            candidate <= 2'd2;
                            band      <= centre + 1'b1;
                        end else begin
                            band <= chosen_band;
                            if (!second_pass) begin
                                state <= TRIM_DOWN;
                                gm    <= gm - 1'b1;
                            end else if (chosen_magnitude > {{(COUNT_BITS-7){1'b0}}, band_limit}) begin
                                state      <= FAIL;
                                fail_cause <= BAND_MISSED;
                            end else begin
                                state          <= TRACK;
                                cal_done       <= 1'b1;
                                hold_on        <= 1'b0;
                                pump_on        <= 1'b1;
                                lock_reference <= count_difference;
                                stable_count   <= '0;
                            end
                        end
                    end
                end

                // gm down until amp_hi falls, then up by the margin
                TRIM_DOWN: begin
                    if (trim_done) begin
                        timer <= '0;
                        if (!amplitude_high || gm == 4'd0) begin
                            state <= TRIM_UP;
                            gm    <= gm_raised[4] ? GM_TOP : gm_raised[3:0];
                        end else begin
                            gm <= gm - 1'b1;
                        end
                    end
                end

                // amp_hi must be high at the final code
                TRIM_UP: begin
                    if (trim_done) begin
                        timer <= '0;
                        if (amplitude_high) begin
                            state       <= COMPARE;
                            second_pass <= 1'b1;
                            counting    <= 1'b0;
                            centre      <= band;
                            candidate   <= 2'd0;
                        end else if (gm == GM_TOP) begin
                            state      <= FAIL;
                            fail_cause <= AMPLITUDE_LOST;
                        end else begin
                            gm <= gm + 1'b1;
                        end
                    end
                end

                // Lock detection on the count difference
                TRACK: begin
                    if (manual_change) begin
                        state   <= HOLD;
                        timer   <= '0;
                        band    <= band_manual;
                        gm      <= gm_manual;
                        hold_on <= 1'b1;
                        pump_on <= 1'b0;
                        lock    <= 1'b0;
                    end else if (count_difference != lock_reference) begin
                        lock_reference <= count_difference;
                        stable_count   <= '0;
                        if (lock) begin
                            state   <= HOLD;
                            timer   <= '0;
                            hold_on <= 1'b1;
                            pump_on <= 1'b0;
                            lock    <= 1'b0;
                            lol     <= 1'b1;
                        end
                    end else if (stable_count == lock_length - 1'b1) begin
                        lock <= 1'b1;
                    end else begin
                        stable_count <= stable_count + 1'b1;
                    end
                end

                // vctrl back to vmid before the pump takes over again
                HOLD: begin
                    if (manual_change) begin
                        timer <= '0;
                        band  <= band_manual;
                        gm    <= gm_manual;
                    end else if (hold_done) begin
                        state          <= TRACK;
                        hold_on        <= 1'b0;
                        pump_on        <= 1'b1;
                        lock_reference <= count_difference;
                        stable_count   <= '0;
                    end
                end

                // Defined end of a failed calibration
                FAIL: begin
                    cal_fail <= 1'b1;
                    vco_on   <= 1'b0;
                    pump_on  <= 1'b0;
                    hold_on  <= 1'b1;
                end

                default: state <= FAIL;

            endcase
        end
    end

    // --------------------------------------------------------------------------
    // Outputs
    // --------------------------------------------------------------------------

    assign bias_en = bias_on & bias_enable;
    assign vco_en  = vco_on  & vco_enable;
    assign cp_en   = pump_on & pump_enable;
    assign hold    = hold_on;

    assign band_error = (best_error > 127)  ? 8'sd127 :
                        (best_error < -128) ? -8'sd128 : best_error[7:0];

endmodule
