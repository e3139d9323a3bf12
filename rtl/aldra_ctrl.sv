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
    output logic       track,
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
    localparam logic [15:0] GATE_CYCLES   = 16'd16384;  // 164 us, over the gate low-pass settling
    localparam logic [15:0] START_TIMEOUT = 16'd1024;   // amp_hi must rise within this
    localparam logic [15:0] SETTLE_CYCLES = 16'd16;     // after each band change
    localparam logic [4:0]  FB_IDLE       = 5'd16;      // cycles without an fb edge
    localparam logic [8:0]  AMP_LOW       = 9'd256;     // cycles of amp_hi low
    localparam logic [16:0] SYNC_CYCLES   = 17'd2;
    localparam logic [3:0]  LARGEST_SHIFT = 4'd12;
    localparam logic [1:0]  RESTART_LIMIT = 2'd2;       // restarts without a lock
    localparam logic [15:0] ACQUIRE_CYCLES = 16'd1024;  // after a hold release
    localparam logic [1:0]  SEARCH_LIMIT  = 2'd2;       // recovery searches without a lock
    localparam logic [3:0]  LOCK_SHIFT_LEAST = 4'd14;   // 16384 cycles, 61 ppm
    localparam logic [3:0]  LOCK_SHIFT_MOST  = 4'd15;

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

    typedef enum logic [2:0] {
        NO_FAULT        = 3'd0,
        NO_AMPLITUDE    = 3'd1,
        AMPLITUDE_LOST  = 3'd2,
        BAND_MISSED     = 3'd3,
        AMPLITUDE_STUCK = 3'd4,
        OSCILLATOR_LOST = 3'd5,
        LOCK_UNHELD     = 3'd6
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
    // Oscillator watch in TRACK and HOLD
    // --------------------------------------------------------------------------

    // fb cannot advance by four counts in one reference cycle, so two bits of
    // the count show every advance.
    logic [1:0] fb_previous;
    logic [4:0] fb_idle;
    logic [8:0] amplitude_low;
    logic [1:0] restarts;
    logic       watching, fb_lost, amplitude_lost, amplitude_restart, oscillator_lost;
    logic       restart, give_up, raising, raise_gm, step_due;
    logic [3:0] gm_code;

    assign watching       = state == TRACK || state == HOLD;
    assign fb_lost        = fb_idle == FB_IDLE;
    assign amplitude_lost = amplitude_low == AMP_LOW;

    // In TRACK a sagging amplitude raises gm one code per trim wait, with the
    // loop left running, because a tank a little under the detector's
    // threshold still gives a clean clock. Only at the largest gm, or in a
    // hold, does it restart the calibration. A manual gm may leave the
    // amplitude under the threshold on purpose, so manual mode watches fb
    // alone. Clearing the oscillator enable after the start also sends the
    // sequence back to START, where it waits.
    assign raise_gm          = state == TRACK && !manual && amplitude_lost && gm_code != GM_TOP
                               && (!raising || step_due);
    assign amplitude_restart = !manual && amplitude_lost
                               && (state == HOLD || (gm_code == GM_TOP && (!raising || step_due)));
    assign oscillator_lost   = watching && (fb_lost || amplitude_restart);
    assign restart         = oscillator_lost
                             || (!vco_enable && state != BIAS && state != START && state != FAIL);

    // One restart rides out an upset of the tank and a second one an upset
    // during the relock. A third loss with no lock between means the tank
    // cannot hold at the codes the logic leaves, and further restarts would
    // only bring the clock back to lose it again.
    assign give_up = oscillator_lost && restarts == RESTART_LIMIT;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            fb_previous   <= '0;
            fb_idle       <= '0;
            amplitude_low <= '0;
        end else begin
            fb_previous <= fb_count[1:0];

            if (!watching || fb_count[1:0] != fb_previous) fb_idle <= '0;
            else if (!fb_lost)                              fb_idle <= fb_idle + 1'b1;

            if (!watching || amplitude_high) amplitude_low <= '0;
            else if (!amplitude_lost)        amplitude_low <= amplitude_low + 1'b1;
        end
    end

    // --------------------------------------------------------------------------
    // Gate bias wait
    // --------------------------------------------------------------------------

    // The varactor gates settle through a low-pass of about 10 kHz, and
    // until they do the tank sits off its final frequency. The band search
    // waits GATE_CYCLES from the rise of bias_en. The count runs in every
    // state, which lets the bias and oscillator start overlap it. It is
    // cleared only while bias_en is low, and a restart with the bias on does
    // not wait again.
    logic [15:0] gate_timer;
    logic        gates_settled;

    assign gates_settled = gate_timer == GATE_CYCLES - 1'b1;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)            gate_timer <= '0;
        else if (!bias_en)       gate_timer <= '0;
        else if (!gates_settled) gate_timer <= gate_timer + 1'b1;
    end

    // --------------------------------------------------------------------------
    // Window lengths and measurement
    // --------------------------------------------------------------------------

    function automatic logic [15:0] window_length(input logic [3:0] shift);
        return 16'd1 << ((shift > LARGEST_SHIFT) ? LARGEST_SHIFT : shift);
    endfunction

    // A loop 61 ppm off slips once in 16384 cycles, so no shorter window can
    // tell it from a locked one
    function automatic logic [15:0] lock_window(input logic [3:0] shift);
        if (shift < LOCK_SHIFT_LEAST)     return 16'd1 << LOCK_SHIFT_LEAST;
        else if (shift > LOCK_SHIFT_MOST) return 16'd1 << LOCK_SHIFT_MOST;
        else                              return 16'd1 << shift;
    endfunction

    logic [15:0]           timer, stable_count, step_timer;
    logic                  counting, second_pass, candidate, started;
    logic [4:0]            mask, best_band, chosen_band;
    logic [3:0]            gm_toward;
    logic [COUNT_BITS-1:0] fb_start, measured, lock_reference;
    logic [15:0]           measure_length, lock_length;
    logic                  settle_end, window_end, keep, better;
    logic                  walk_down, step_down, can_step, walk_on;
    logic [4:0]            kept_code;
    logic signed [COUNT_BITS+1:0] count_error, error, best_error, chosen_error;
    logic [COUNT_BITS:0]   count_magnitude, magnitude, best_magnitude, chosen_magnitude;
    logic                  trim_done, hold_done, walking, walk_step, manual_change;
    logic [4:0]            gm_raised;
    logic                  acquired, band_lost, recovering;
    logic [1:0]            searches;

    assign measure_length = (state == SEARCH) ? window_length(search_shift)
                                              : window_length(compare_shift);
    assign lock_length    = lock_window(lock_shift);
    assign settle_end     = !counting && timer == SETTLE_CYCLES - 1'b1;
    assign measured       = fb_count - fb_start;

    // The count's error and magnitude are registered, so the window ends one
    // cycle after its last count and the decision starts from a register.
    // With the subtractions and the decision in one cycle the flow missed the
    // 10 ns period by 0.74 ns at the slow corner.
    assign count_error     = $signed({2'b00, measured})
                             - $signed({2'b00, measure_length[COUNT_BITS-1:0]});
    assign count_magnitude = count_error[COUNT_BITS+1] ? COUNT_BITS'(0) - count_error[COUNT_BITS:0]
                                                       : count_error[COUNT_BITS:0];
    assign window_end      = counting && timer == measure_length;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            error     <= '0;
            magnitude <= '0;
        end else begin
            error     <= count_error;
            magnitude <= count_magnitude;
        end
    end

    // Binary search step
    assign keep      = !error[COUNT_BITS+1];
    assign kept_code = keep ? band : (band & ~mask);

    // Neighbour walk. A 10 MHz band step at the tank is 0.625 MHz at fb, or
    // 25.6 counts of the 4096-cycle default window. Each reading is off by
    // less than one count, so two bands whose distances to the target differ
    // by 0.1 step (2.56 counts) never read in the wrong order, whatever the
    // counters' phase. Only a band on the side of the error can be nearer
    // (higher codes run slower), so the walk steps that way while each band
    // reads nearer than the last and the error keeps its sign. After the
    // binary search it stops after one neighbour, and a search from a band
    // that no longer holds the target walks as far as the tank has moved.
    assign better    = !candidate || magnitude < best_magnitude;
    assign step_down = error[COUNT_BITS+1];
    assign can_step  = error != '0 && (step_down ? band != 5'd0 : band != BAND_TOP);
    assign walk_on   = better && can_step && (!candidate || step_down == walk_down);

    assign chosen_band      = better ? band      : best_band;
    assign chosen_error     = better ? error     : best_error;
    assign chosen_magnitude = better ? magnitude : best_magnitude;

    // Waits counted from the step, with the synchroniser's delay added
    assign trim_done = {1'b0, timer} + 17'd1 >= {1'b0, trim_wait} + SYNC_CYCLES;
    assign step_due  = {1'b0, step_timer} + 17'd1 >= {1'b0, trim_wait} + SYNC_CYCLES;
    assign hold_done = {1'b0, timer} + 17'd1 >= {1'b0, hold_time};
    assign gm_raised = {1'b0, gm_code} + {1'b0, gm_margin};

    // Manual gm moves one code per trim wait, because a jump of several codes
    // down can stop the tank. At a manual start it walks down from the largest
    // gm once amp_hi has risen.
    assign walking   = state == TRACK || state == HOLD || (state == START && started);
    assign gm_toward = (gm_manual > gm_code) ? gm_code + 1'b1 : gm_code - 1'b1;
    assign walk_step = manual && walking && gm_code != gm_manual && step_due;

    assign manual_change = manual && (band_manual != band || gm_manual != gm_code);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)                   step_timer <= '0;
        else if (walk_step || raise_gm) step_timer <= '0;
        else if (!step_due)             step_timer <= step_timer + 1'b1;
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)                                 raising <= 1'b0;
        else if (state != TRACK || amplitude_high)    raising <= 1'b0;
        else if (raise_gm)                            raising <= 1'b1;
    end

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
            started        <= 1'b0;
            mask           <= '0;
            candidate      <= 1'b0;
            walk_down      <= 1'b0;
            best_band      <= BAND_START;
            best_error     <= '0;
            best_magnitude <= '0;
            fb_start       <= '0;
            lock_reference <= '0;
            stable_count   <= '0;
            restarts       <= '0;
            acquired       <= 1'b0;
            band_lost      <= 1'b0;
            recovering     <= 1'b0;
            searches       <= '0;
            bias_on        <= 1'b0;
            vco_on         <= 1'b0;
            pump_on        <= 1'b0;
            hold_on        <= 1'b1;
            band           <= BAND_START;
            gm_code        <= GM_TOP;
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
            started     <= 1'b0;
            restarts    <= '0;
            band_lost   <= 1'b0;
            recovering  <= 1'b0;
            searches    <= '0;
            vco_on      <= 1'b0;
            pump_on     <= 1'b0;
            hold_on     <= 1'b1;
            band        <= BAND_START;
            gm_code     <= GM_TOP;
            cal_done    <= 1'b0;
            cal_fail    <= 1'b0;
            fail_cause  <= NO_FAULT;
            lock        <= 1'b0;
            lol         <= 1'b0;
        end else if (give_up) begin
            // Oscillator lost once too often
            state      <= FAIL;
            fail_cause <= OSCILLATOR_LOST;
            pump_on    <= 1'b0;
            hold_on    <= 1'b1;
            cal_done   <= 1'b0;
            lock       <= 1'b0;
            lol        <= 1'b1;
        end else if (restart) begin
            // Back to the oscillator's start
            state       <= START;
            timer       <= '0;
            counting    <= 1'b0;
            second_pass <= 1'b0;
            started     <= 1'b0;
            pump_on     <= 1'b0;
            hold_on     <= 1'b1;
            band        <= manual ? band_manual : BAND_START;
            gm_code     <= GM_TOP;
            band_lost   <= 1'b0;
            recovering  <= 1'b0;
            searches    <= '0;
            cal_done    <= 1'b0;
            lock        <= 1'b0;
            if (watching)        lol      <= 1'b1;
            if (oscillator_lost) restarts <= restarts + 1'b1;
        end else begin
            timer <= timer + 1'b1;
            if (lol_clear && lock) lol <= 1'b0;
            if (walk_step)         gm_code <= gm_toward;
            if (raise_gm)          gm_code <= gm_code + 1'b1;

            case (state)

                // Bias start-up
                BIAS: begin
                    bias_on <= 1'b1;
                    if (timer == BIAS_CYCLES - 1'b1) begin
                        state   <= START;
                        timer   <= '0;
                        started <= 1'b0;
                        vco_on  <= 1'b1;
                        band    <= manual ? band_manual : BAND_START;
                        gm_code <= GM_TOP;
                    end
                end

                // Oscillator start at the largest gm, vctrl pulled to vmid. The
                // wait starts again while the oscillator enable is cleared. The
                // band search also waits for the gates, and amp_hi must still
                // be high when they have settled.
                START: begin
                    if (amplitude_high) started <= 1'b1;
                    if (!vco_enable) begin
                        timer   <= '0;
                        started <= 1'b0;
                        gm_code <= GM_TOP;
                    end else if (manual) begin
                        if (hold_done && started && gm_code == gm_manual) begin
                            state          <= TRACK;
                            timer          <= '0;
                            acquired       <= 1'b0;
                            cal_done       <= 1'b1;
                            hold_on        <= 1'b0;
                            pump_on        <= 1'b1;
                            lock_reference <= count_difference;
                            stable_count   <= '0;
                        end else if (hold_done && !started && timer >= START_TIMEOUT - 1'b1) begin
                            state      <= FAIL;
                            fail_cause <= NO_AMPLITUDE;
                        end
                    end else if (hold_done && amplitude_high && gates_settled) begin
                        state    <= SEARCH;
                        timer    <= '0;
                        counting <= 1'b0;
                        band     <= BAND_START;
                        mask     <= BAND_START;
                    end else if (hold_done && !amplitude_high && timer >= START_TIMEOUT - 1'b1) begin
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
                            band      <= kept_code;
                            candidate <= 1'b0;
                        end else begin
                            band <= kept_code | (mask >> 1);
                            mask <= mask >> 1;
                        end
                    end
                end

                // Result and the neighbours toward the target on long windows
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
                        if (walk_on) begin
                            candidate <= 1'b1;
                            walk_down <= step_down;
                            band      <= step_down ? band - 1'b1 : band + 1'b1;
                        end else begin
                            band <= chosen_band;
                            if (!second_pass) begin
                                state   <= TRIM_DOWN;
                                gm_code <= gm_code - 1'b1;
                            end else if (chosen_magnitude > {{(COUNT_BITS-7){1'b0}}, band_limit}) begin
                                state      <= FAIL;
                                fail_cause <= BAND_MISSED;
                            end else begin
                                state          <= TRACK;
                                acquired       <= 1'b0;
                                band_lost      <= 1'b0;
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
                        if (!amplitude_high) begin
                            state   <= TRIM_UP;
                            gm_code <= gm_raised[4] ? GM_TOP : gm_raised[3:0];
                        end else if (gm_code == 4'd0) begin
                            state      <= FAIL;
                            fail_cause <= AMPLITUDE_STUCK;
                        end else begin
                            gm_code <= gm_code - 1'b1;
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
                            candidate   <= 1'b0;
                        end else if (gm_code == GM_TOP) begin
                            state      <= FAIL;
                            fail_cause <= AMPLITUDE_LOST;
                        end else begin
                            gm_code <= gm_code + 1'b1;
                        end
                    end
                end

                // Lock detection on the count difference. A change in lock
                // is a slip, and so is one in the automatic sequence with the
                // pump enabled once the loop has had ACQUIRE_CYCLES to pull
                // in. The second slip in a band with no lock between sends
                // the sequence back to the band search from that band.
                TRACK: begin
                    if (timer == ACQUIRE_CYCLES - 1'b1) acquired <= 1'b1;
                    if (manual_change) begin
                        state   <= HOLD;
                        timer   <= '0;
                        band    <= band_manual;
                        hold_on <= 1'b1;
                        pump_on <= 1'b0;
                        lock    <= 1'b0;
                    end else if (count_difference != lock_reference) begin
                        lock_reference <= count_difference;
                        stable_count   <= '0;
                        if (lock || (acquired && !manual && pump_enable)) begin
                            state   <= HOLD;
                            timer   <= '0;
                            hold_on <= 1'b1;
                            pump_on <= 1'b0;
                            lock    <= 1'b0;
                            if (lock) lol <= 1'b1;
                            if (!manual) begin
                                band_lost <= 1'b1;
                                if (band_lost && searches == SEARCH_LIMIT) begin
                                    state      <= FAIL;
                                    fail_cause <= LOCK_UNHELD;
                                    cal_done   <= 1'b0;
                                end else if (band_lost) begin
                                    recovering <= 1'b1;
                                    searches   <= searches + 1'b1;
                                    cal_done   <= 1'b0;
                                end
                            end
                        end
                    end else if (stable_count == lock_length - 1'b1) begin
                        lock      <= 1'b1;
                        restarts  <= '0;
                        searches  <= '0;
                        band_lost <= 1'b0;
                    end else begin
                        stable_count <= stable_count + 1'b1;
                    end
                end

                // vctrl back to vmid before the pump takes over again, or
                // before a search from the present band
                HOLD: begin
                    if (manual && band_manual != band) begin
                        timer <= '0;
                        band  <= band_manual;
                    end else if (hold_done && recovering) begin
                        state       <= COMPARE;
                        timer       <= '0;
                        counting    <= 1'b0;
                        second_pass <= 1'b1;
                        candidate   <= 1'b0;
                        recovering  <= 1'b0;
                    end else if (hold_done && !(manual && gm_code != gm_manual)) begin
                        state          <= TRACK;
                        timer          <= '0;
                        acquired       <= 1'b0;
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

    // chf_track follows the pump out of hold one cycle later, so the fixed
    // varactor section leaves its reset only once the loop runs, and it stops
    // in the cycle that hold or a pump disable arrives.
    logic track_on;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) track_on <= 1'b0;
        else          track_on <= cp_en & ~hold_on;
    end

    assign track   = track_on & cp_en & ~hold_on;
    assign gm      = vco_en ? gm_code : 4'd0;

    assign band_error = (best_error > 127)  ? 8'sd127 :
                        (best_error < -128) ? -8'sd128 : best_error[7:0];

endmodule
