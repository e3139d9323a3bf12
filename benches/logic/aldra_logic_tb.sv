// ==============================================================================
// aldra_logic_tb.sv     Self-checking bench of the logic around the model
// ==============================================================================

`timescale 1ns/1fs

module aldra_logic_tb;

    // --------------------------------------------------------------------------
    // Registers of the logic
    // --------------------------------------------------------------------------

    localparam logic [3:0] CONTROL        = 4'h0;
    localparam logic [3:0] BAND_MANUAL    = 4'h1;
    localparam logic [3:0] GM_MANUAL      = 4'h2;
    localparam logic [3:0] GM_MARGIN      = 4'h3;
    localparam logic [3:0] SEARCH_WINDOWS = 4'h4;
    localparam logic [3:0] LOCK_WINDOW    = 4'h5;
    localparam logic [3:0] BAND_LIMIT     = 4'h6;
    localparam logic [3:0] TRIM_WAIT_LOW  = 4'h7;
    localparam logic [3:0] TRIM_WAIT_HIGH = 4'h8;
    localparam logic [3:0] HOLD_TIME_LOW  = 4'h9;
    localparam logic [3:0] HOLD_TIME_HIGH = 4'hA;
    localparam logic [3:0] STATUS         = 4'hB;
    localparam logic [3:0] BAND_USED      = 4'hC;
    localparam logic [3:0] GM_USED        = 4'hD;
    localparam logic [3:0] BAND_ERROR     = 4'hE;
    localparam logic [3:0] STATE          = 4'hF;

    localparam logic [7:0] CONTROL_AUTO   = 8'h1C;    // every enable, automatic
    localparam logic [7:0] CONTROL_MANUAL = 8'h1E;

    localparam logic [7:0] CONTROL_NO_VCO  = 8'h14;
    localparam logic [7:0] CONTROL_NO_PUMP = 8'h0C;
    localparam logic [7:0] CONTROL_NO_BIAS = 8'h18;

    localparam logic [3:0] STATE_START    = 4'd1;
    localparam logic [3:0] STATE_SEARCH   = 4'd2;
    localparam logic [3:0] STATE_COMPARE  = 4'd3;
    localparam logic [3:0] STATE_FAIL     = 4'd8;

    localparam logic [2:0] NO_AMPLITUDE    = 3'd1;
    localparam logic [2:0] BAND_MISSED     = 3'd3;
    localparam logic [2:0] AMPLITUDE_STUCK = 3'd4;
    localparam logic [2:0] OSCILLATOR_LOST = 3'd5;
    localparam logic [2:0] LOCK_UNHELD     = 3'd6;

    // Sequence bounds in reference cycles, with room over the defaults
    localparam int CAL_LIMIT    = 40000;
    localparam int LOCK_LIMIT   = 20000;
    localparam int LOCK_WINDOW_CYCLES = 16384;
    localparam int HOLD_DEFAULT = 4000;
    localparam int FAIL_LIMIT   = 100000;

    // Oscillator watch of the logic
    localparam int FB_WATCH  = 16;
    localparam int AMP_WATCH = 256;
    localparam int RESTARTS  = 2;           // before a loss ends in FAIL

    localparam real VMID_WINDOW = 0.005;    // V, half a count of the 4096-cycle window
    localparam real REF_PERIOD  = 10.0;     // ns

    // --------------------------------------------------------------------------
    // Clock, reset and the two blocks
    // --------------------------------------------------------------------------

    logic clk = 1'b0;
    logic rst_n = 1'b1;

    always #(REF_PERIOD / 2.0) clk = ~clk;

    logic       fb, amp_hi;
    logic [3:0] reg_addr = 4'h0;
    logic [7:0] reg_wdata = 8'h00;
    logic       reg_we = 1'b0;
    logic [7:0] reg_rdata;
    logic       bias_en, vco_en, cp_en, hold, track;
    logic [4:0] band;
    logic [3:0] gm;
    logic       cal_done, cal_fail, lock, lol;

    aldra_ctrl dut (.*);

    // The model's reference port is a keyword in SystemVerilog, so it is
    // connected by position.
    aldra_model model (clk, bias_en, vco_en, cp_en, hold, band, gm, fb, amp_hi);

    // --------------------------------------------------------------------------
    // Checks
    // --------------------------------------------------------------------------

    string case_name = "normal";
    int    failures  = 0;

    task automatic check(input bit condition, input string message);
        if (!condition) begin
            failures++;
            $display("FAIL %s at %.0f ns: %s", case_name, $realtime, message);
        end
    endtask

    // Unknown outputs: the reset test counts them, every other case fails on them
    logic [25:0] outputs, unknown_now, unknown_mask = '0;
    bit          watch_unknowns = 1'b0;

    assign outputs = {reg_rdata, bias_en, vco_en, cp_en, hold, track, band, gm,
                      cal_done, cal_fail, lock, lol};

    // One flag a bit, so that the mask costs nothing while the outputs rest
    for (genvar index = 0; index < 26; index++)
        assign unknown_now[index] = $isunknown(outputs[index]);

    always @(clk or rst_n) begin
        #0.001;
        if (watch_unknowns) unknown_mask |= unknown_now;
    end

    // The pump must be off whenever hold is asserted
    int pump_in_hold = 0;
    always @(posedge clk) if (watch_unknowns && hold === 1'b1 && cp_en === 1'b1) pump_in_hold++;

    // Tracking must be off whenever hold is asserted or the pump is off
    int track_off_loop = 0;
    always @(posedge clk)
        if (watch_unknowns && track === 1'b1 && (hold !== 1'b0 || cp_en !== 1'b1)) track_off_loop++;

    // gm must be 0 whenever vco_en is low, and must never fall by more than one
    // code in a cycle while the oscillator runs
    int         gm_while_off  = 0;
    int         gm_drops      = 0;
    logic       vco_en_before = 1'b0;
    logic [3:0] gm_before     = 4'd0;

    always @(posedge clk) begin
        #0.001;
        if (watch_unknowns) begin
            if (vco_en === 1'b0 && gm !== 4'd0) gm_while_off++;
            if (vco_en === 1'b1 && vco_en_before === 1'b1 && gm < gm_before && gm_before - gm > 1)
                gm_drops++;
        end
        vco_en_before = vco_en;
        gm_before     = gm;
    end

    // vctrl when the band search starts
    real vctrl_at_search = -1.0;
    always @(dut.state) if (dut.state == STATE_SEARCH && vctrl_at_search < 0.0) vctrl_at_search = model.vctrl;

    // Latest rise of bias_en, entry to START and start of the band search
    real bias_rise = 0.0;
    real start_entry = 0.0;
    real search_start = 0.0;
    real gate_at_search = 0.0;
    always @(posedge bias_en) bias_rise = $realtime;
    always @(dut.state) begin
        if (dut.state == STATE_START) start_entry = $realtime;
        if (dut.state == STATE_SEARCH) begin
            search_start   = $realtime;
            gate_at_search = model.gate_settle;
        end
    end

    function automatic int cycles_between(input real earlier, input real later);
        return $rtoi((later - earlier) / REF_PERIOD + 0.5);
    endfunction

    // Cycles from bias_en to the band search, which waits for the gates and
    // for the hold in START
    function automatic int search_due();
        int hold_end;
        hold_end = cycles_between(bias_rise, start_entry) + HOLD_DEFAULT;
        return dut.GATE_CYCLES > hold_end ? dut.GATE_CYCLES : hold_end;
    endfunction

    // Lock seen at any time, and its falls
    bit lock_seen = 1'b0;
    int lock_falls = 0;
    always @(posedge clk) if (lock === 1'b1) lock_seen = 1'b1;
    always @(negedge lock) if (watch_unknowns) lock_falls++;

    real cal_done_rise = 0.0;
    real lock_rise = 0.0;
    always @(posedge cal_done) cal_done_rise = $realtime;
    always @(posedge lock) lock_rise = $realtime;

    // lol, once set, may fall only in lock or at a new start
    int lol_cleared_unlocked = 0;
    always @(negedge lol) begin
        #0.001;
        if (watch_unknowns && rst_n === 1'b1 && lock !== 1'b1 && dut.state != 4'd0) lol_cleared_unlocked++;
    end

    // A loss before this calibration leaves lol set until lock returns
    bit loss_pending = 1'b0;

    // Every wrap of the PFD's phase is a slip, and lock must be low within
    // 8 cycles of it
    real phase_before = 0.0;
    int  wraps = 0;
    int  lock_after_wrap = 0;

    always @(model.cycle_done) begin
        if (model.phase_error - phase_before > REF_PERIOD * 0.5e-9
            || phase_before - model.phase_error > REF_PERIOD * 0.5e-9) begin
            wraps++;
            fork
                begin
                    repeat (8) @(posedge clk);
                    #1;
                    if (watch_unknowns && lock === 1'b1) lock_after_wrap++;
                end
            join_none
        end
        phase_before = model.phase_error;
    end

    // Entries to the start and to the comparison, the bands where lock
    // rises, and the loop's state where it falls
    int  start_entries = 0;
    int  compare_entries = 0;
    int  lock_band [$];
    real vctrl_at_fall = 0.0;
    real lock_fall = 0.0;

    always @(dut.state) begin
        if (dut.state == STATE_START) start_entries++;
        if (dut.state == STATE_COMPARE) compare_entries++;
    end
    always @(posedge lock) lock_band.push_back(band);
    always @(negedge lock) begin
        vctrl_at_fall = model.vctrl;
        lock_fall     = $realtime;
    end

    // --------------------------------------------------------------------------
    // Bus and waits
    // --------------------------------------------------------------------------

    task automatic write_register(input logic [3:0] address, input logic [7:0] data);
        @(negedge clk);
        reg_addr  = address;
        reg_wdata = data;
        reg_we    = 1'b1;
        @(negedge clk);
        reg_we    = 1'b0;
    endtask

    task automatic read_register(input logic [3:0] address, output logic [7:0] data);
        @(negedge clk);
        reg_addr = address;
        @(negedge clk);
        data = reg_rdata;
    endtask

    task automatic wait_calibration(input int limit, output int waited);
        waited = 0;
        while (cal_done !== 1'b1 && cal_fail !== 1'b1 && waited < limit) begin
            @(posedge clk);
            waited++;
        end
    endtask

    task automatic wait_lock(input int limit, output int waited);
        waited = 0;
        while (lock !== 1'b1 && waited < limit) begin
            @(posedge clk);
            waited++;
        end
    endtask

    task automatic reset_and_release();
        repeat (4) @(posedge clk);
        #3 rst_n = 1'b1;
        repeat (4) @(posedge clk);
    endtask

    // Calibrate, check the codes picked, and wait for lock
    task automatic calibrate(input int band_low, input int band_high, input int gm_expected,
                             output int calibration_cycles, output int lock_cycles);
        logic [7:0] value;
        wait_calibration(CAL_LIMIT, calibration_cycles);
        check(cal_done === 1'b1 && cal_fail === 1'b0,
              $sformatf("calibration must end in cal_done within %0d cycles (cal_done %b, cal_fail %b)",
                        CAL_LIMIT, cal_done, cal_fail));
        check(band >= band_low && band <= band_high,
              $sformatf("calibration must pick band %0d to %0d, picked %0d", band_low, band_high, band));
        check(gm == gm_expected,
              $sformatf("gm trim must stop at code %0d, stopped at %0d", gm_expected, gm));
        check(hold === 1'b0 && cp_en === 1'b1 && vco_en === 1'b1,
              "after calibration hold must be released and the pump and oscillator enabled");
        read_register(BAND_USED, value);
        check(value[4:0] == band, "register BAND_USED must read the band in use");
        wait_lock(LOCK_LIMIT, lock_cycles);
        check(lock === 1'b1, $sformatf("lock must be asserted within %0d cycles of cal_done", LOCK_LIMIT));
        check(cycles_between(cal_done_rise, lock_rise) >= LOCK_WINDOW_CYCLES,
              $sformatf("lock must wait a window of %0d cycles from cal_done, came after %0d",
                        LOCK_WINDOW_CYCLES, cycles_between(cal_done_rise, lock_rise)));
        check(track === 1'b1, "track must be high while the loop runs out of hold");
        if (loss_pending) begin
            check(lol === 1'b1, "lol must stay set after a loss until lock returns");
            write_register(STATUS, 8'h08);
            repeat (2) @(posedge clk);
            check(lol === 1'b0, "writing 1 to STATUS bit 3 in lock must clear lol");
            loss_pending = 1'b0;
        end else begin
            check(lol === 1'b0, "lol must stay low through a clean calibration and lock");
        end
    endtask

    // Hold after a band change or loss of lock, then relock
    real vctrl_at_release = 0.0;
    real hold_start = 0.0;
    int  hold_length = 0;
    always @(posedge hold) hold_start = $realtime;
    real hold_release = 0.0;
    always @(negedge hold) begin
        hold_release = $realtime;
        vctrl_at_release = model.vctrl;
        hold_length = $rtoi((($realtime - hold_start) / REF_PERIOD) + 0.5);
    end

    task automatic hold_and_relock(input int hold_cycles, input string cause);
        int waited;
        waited = 0;
        while (hold !== 1'b1 && waited < 8) begin
            @(posedge clk);
            waited++;
        end
        check(hold === 1'b1, $sformatf("hold must be asserted within 8 cycles of %s", cause));
        check(lock === 1'b0, $sformatf("lock must fall with %s", cause));
        waited = 0;
        while (hold === 1'b1 && waited < hold_cycles + 100) begin
            @(posedge clk);
            waited++;
        end
        check(hold === 1'b0 && hold_length >= hold_cycles && hold_length <= hold_cycles + 2,
              $sformatf("hold after %s must last the hold time of %0d cycles, lasted %0d",
                        cause, hold_cycles, hold_length));
        check(vctrl_at_release > model.vmid - VMID_WINDOW && vctrl_at_release < model.vmid + VMID_WINDOW,
              $sformatf("vctrl must be back at vmid when hold is released after %s (%.4f V)",
                        cause, vctrl_at_release));
        check(cp_en === 1'b1, $sformatf("the pump must be enabled again after the hold for %s", cause));
        wait_lock(LOCK_LIMIT, waited);
        check(lock === 1'b1, $sformatf("the loop must relock within %0d cycles after %s", LOCK_LIMIT, cause));
        check(cycles_between(hold_release, lock_rise) >= LOCK_WINDOW_CYCLES,
              $sformatf("lock after %s must wait a window of %0d cycles from the hold release, came after %0d",
                        cause, LOCK_WINDOW_CYCLES, cycles_between(hold_release, lock_rise)));
        $display("%s: lock %0d cycles after the hold release that follows %s", case_name,
                 cycles_between(hold_release, lock_rise), cause);
    endtask

    // --------------------------------------------------------------------------
    // Cases
    // --------------------------------------------------------------------------

    // Outputs and registers out of reset, and a second reset in mid-run
    task automatic case_reset();
        logic [7:0] value;
        repeat (6) @(posedge clk);
        check(bias_en === 1'b0 && vco_en === 1'b0 && cp_en === 1'b0 && hold === 1'b1,
              "in reset the bias, oscillator and pump must be off and hold asserted");
        check(band === 5'd16 && gm === 4'd0, "in reset band must be 16 and gm 0");
        check({cal_done, cal_fail, lock, lol} === 4'b0000, "in reset every status output must be low");
        #3 rst_n = 1'b1;
        repeat (4) @(posedge clk);

        read_register(CONTROL, value);        check(value === 8'h1C, "CONTROL must reset to 0x1C");
        read_register(BAND_MANUAL, value);    check(value === 8'h10, "BAND_MANUAL must reset to 16");
        read_register(GM_MANUAL, value);      check(value === 8'h0F, "GM_MANUAL must reset to 15");
        read_register(GM_MARGIN, value);      check(value === 8'h03, "GM_MARGIN must reset to 3");
        read_register(SEARCH_WINDOWS, value); check(value === 8'hC8, "SEARCH_WINDOWS must reset to 0xC8");
        read_register(LOCK_WINDOW, value);    check(value === 8'h0E, "LOCK_WINDOW must reset to 14");
        read_register(BAND_LIMIT, value);     check(value === 8'd22, "BAND_LIMIT must reset to 22");
        read_register(TRIM_WAIT_LOW, value);  check(value === 8'h20, "TRIM_WAIT must reset to 32");
        read_register(TRIM_WAIT_HIGH, value); check(value === 8'h00, "TRIM_WAIT must reset to 32");
        read_register(HOLD_TIME_LOW, value);  check(value === 8'hA0, "HOLD_TIME must reset to 4000");
        read_register(HOLD_TIME_HIGH, value); check(value === 8'h0F, "HOLD_TIME must reset to 4000");
        read_register(STATUS, value);         check(value === 8'h00, "STATUS must reset to 0");
        read_register(BAND_USED, value);      check(value === 8'h10, "BAND_USED must reset to 16");
        read_register(GM_USED, value);        check(value === 8'h00, "GM_USED must reset to 0");
        read_register(STATE, value);          check(value === 8'h00, "STATE must reset to 0");

        repeat (3000) @(posedge clk);
        #2.7 rst_n = 1'b0;
        #0.5;
        check(vco_en === 1'b0 && gm === 4'd0 && hold === 1'b1 && band === 5'd16,
              "a reset in mid-run must stop the oscillator, set gm 0 and assert hold at once");
        repeat (3) @(posedge clk);
        #4.1 rst_n = 1'b1;
        repeat (500) @(posedge clk);
    endtask

    // Target at a band centre, or off it by a share of a step
    task automatic case_calibrate(input int band_low, input int band_high, input int gm_expected);
        int calibration_cycles, lock_cycles;
        reset_and_release();
        calibrate(band_low, band_high, gm_expected, calibration_cycles, lock_cycles);
        check(vctrl_at_search > model.vmid - VMID_WINDOW && vctrl_at_search < model.vmid + VMID_WINDOW,
              $sformatf("vctrl must be at vmid when the band search starts (%.4f V)", vctrl_at_search));
        check(cycles_between(bias_rise, search_start) == search_due(),
              $sformatf("the band search must start %0d cycles after bias_en rises, started after %0d",
                        search_due(), cycles_between(bias_rise, search_start)));
        $display("%s: cal_done %0d cycles after reset, lock %0d cycles after cal_done, band %0d, gm %0d",
                 case_name, calibration_cycles + 2, cycles_between(cal_done_rise, lock_rise), band, gm);
        repeat (2000) @(posedge clk);
        check(lock === 1'b1 && lol === 1'b0, "lock must hold without a slip for 2000 cycles");
    endtask

    // A loop railed one band off by hand keeps its error and must never show
    // lock. At 0.15 % it slips every 670 cycles, and at 0.033 % every 3000.
    task automatic case_railed(input real error_low, input real error_high, input int cycles);
        real error_pct, phase_start, time_start;
        reset_and_release();
        write_register(BAND_MANUAL, 8'd14);
        write_register(GM_MANUAL, 8'd7);
        write_register(CONTROL, CONTROL_MANUAL | 8'h01);
        repeat (HOLD_DEFAULT + 3000) @(posedge clk);
        phase_start = model.tank_phase;
        time_start  = $realtime;
        repeat (cycles) @(posedge clk);
        error_pct = ((model.tank_phase - phase_start) / (($realtime - time_start) * 1e-9) / 1.6e9 - 1.0) * 100.0;
        check(cal_done === 1'b1 && hold === 1'b0 && cp_en === 1'b1,
              "manual start must release hold and enable the pump");
        check(error_pct > error_low && error_pct < error_high,
              $sformatf("the railed loop must run %.3f to %.3f %% off, runs %.4f %%", error_low, error_high, error_pct));
        $display("%s: frequency error %.4f %%, a slip every %.0f cycles, %0d wraps in %0d cycles",
                 case_name, error_pct, 100.0 / (error_pct < 0 ? -error_pct : error_pct), wraps, cycles);
        check(!lock_seen, $sformatf("a railed loop %.4f %% off must never show lock", error_pct));
        check(lol === 1'b0, "lol must not be set in a loop that never locked");
    endtask

    // Automatic calibration ends in a band whose loop cannot reach the
    // target. Two searches from it find no better band, and the second slip
    // after the second search ends in FAIL.
    task automatic case_no_band_holds();
        int waited;
        reset_and_release();
        waited = 0;
        while (cal_fail !== 1'b1 && waited < FAIL_LIMIT) begin
            @(posedge clk);
            waited++;
        end
        check_failed(LOCK_UNHELD, "a loop that no band holds");
        check(compare_entries == 4,
              $sformatf("two searches from the band must follow the calibration's own, took %0d comparisons in all",
                        compare_entries));
        check(start_entries == 1, "a loop that no band holds must not restart the oscillator");
        check(!lock_seen && lol === 1'b0, "a loop that never locked must show neither lock nor lol");
        $display("%s: FAIL after %0d wraps and %0d comparisons", case_name, wraps, compare_entries);
    endtask

    // The tank drifts over 1 ms while locked. Within the loop's range lock
    // holds with no hold or lol. Past it the loop rails and slips, lock and
    // lol show the loss, and the logic searches from the band to another
    // that holds, with no restart of the oscillator.
    localparam real DRIFT_TIME      = 1e-3;
    localparam int  DRIFT_CYCLES    = 100000;
    localparam int  RECOVERY_LIMIT  = 80000;

    task automatic ride_drift(input real fraction, input int band_after, input string cause);
        int  falls, starts, compares, rises, waited, stray;
        real drift_start;
        bit  recovery;
        recovery    = band_after != band;
        falls       = lock_falls;
        starts      = start_entries;
        compares    = compare_entries;
        rises       = lock_band.size();
        drift_start = $realtime;
        check(lock === 1'b1 && lol === 1'b0, $sformatf("the loop must be locked with lol clear before %s", cause));

        #2 model.drift(fraction, DRIFT_TIME);
        repeat (DRIFT_CYCLES) @(posedge clk);
        waited = 0;
        while (!(lock === 1'b1 && band == band_after) && waited < RECOVERY_LIMIT) begin
            @(posedge clk);
            waited++;
        end
        repeat (5000) @(posedge clk);

        stray = 0;
        for (int index = rises; index < lock_band.size(); index++)
            if (lock_band[index] != band_after) stray++;
        check(lock === 1'b1 && band == band_after,
              $sformatf("after %s the loop must hold lock in band %0d, band %0d, lock %b", cause, band_after, band, lock));
        check(start_entries == starts, $sformatf("%s must not restart the oscillator", cause));
        check(gm === 4'd8, $sformatf("%s must leave gm at 8, left %0d", cause, gm));
        if (recovery) begin
            check(lock_falls > falls, $sformatf("%s must drop lock", cause));
            check(stray == 0, $sformatf("%s: lock must not rise again before the band changes (%0d times)",
                                        cause, stray));
            check(compare_entries > compares, $sformatf("%s must search from the band", cause));
            check(lol === 1'b1, $sformatf("lol must stay set after %s", cause));
            write_register(STATUS, 8'h08);
            repeat (2) @(posedge clk);
            check(lol === 1'b0, "writing 1 to STATUS bit 3 in lock must clear lol");
            $display("%s: first loss %.0f us into the drift with vctrl %.3f V, lock back in band %0d %.0f us into it",
                     case_name, (lock_fall - drift_start) * 1e-3, vctrl_at_fall, band,
                     (lock_rise - drift_start) * 1e-3);
        end else begin
            check(lock_falls == falls && lol === 1'b0 && hold === 1'b0,
                  $sformatf("%s must leave lock high with no hold and no lol", cause));
            $display("%s: lock held in band %0d with vctrl at %.3f V", case_name, band, model.vctrl);
        end
    endtask

    task automatic case_drift(input real first, input int first_band, input real second, input int second_band);
        int calibration_cycles, lock_cycles;
        reset_and_release();
        calibrate(13, 13, 8, calibration_cycles, lock_cycles);
        repeat (500) @(posedge clk);
        ride_drift(first, first_band, $sformatf("a drift of %.1f %%", first * 100.0));
        if (second != 0.0) begin
            repeat (500) @(posedge clk);
            ride_drift(second, second_band, $sformatf("a drift of %.1f %% back", second * 100.0));
        end
    endtask

    // One cycle slip after lock sets lol, then hold and relock
    task automatic case_slip();
        int calibration_cycles, lock_cycles;
        logic [7:0] value;
        reset_and_release();
        calibrate(13, 13, 8, calibration_cycles, lock_cycles);
        repeat (500) @(posedge clk);
        #2 model.phase_step(16.0);
        repeat (12) @(posedge clk);
        check(lol === 1'b1, "one cycle slip after lock must set lol within 12 cycles");
        hold_and_relock(HOLD_DEFAULT, "a cycle slip");
        check(lol === 1'b1, "lol must stay set after relock until it is cleared");
        read_register(STATUS, value);
        check(value[3] === 1'b1 && value[2] === 1'b1, "STATUS must show lock and the sticky lol");
        write_register(STATUS, 8'h08);
        repeat (2) @(posedge clk);
        check(lol === 1'b0 && lock === 1'b1, "writing 1 to STATUS bit 3 must clear lol and keep lock");
    endtask

    // Band changes by hand after lock, each followed by hold and relock. The
    // second starts with vctrl about 0.27 V above vmid and a shorter hold time.
    task automatic case_manual_band();
        int calibration_cycles, lock_cycles;
        reset_and_release();
        calibrate(13, 13, 8, calibration_cycles, lock_cycles);
        write_register(BAND_MANUAL, 8'd13);
        write_register(GM_MANUAL, 8'd8);
        write_register(CONTROL, CONTROL_MANUAL);
        repeat (20) @(posedge clk);
        check(lock === 1'b1 && hold === 1'b0, "manual mode with the calibrated codes must not disturb lock");

        write_register(BAND_MANUAL, 8'd14);
        repeat (2) @(posedge clk);
        check(band == 5'd14, "a manual band write must reach the band output");
        hold_and_relock(HOLD_DEFAULT, "a manual change to band 14");
        check(model.vctrl > 1.1, $sformatf("band 14 must lock with vctrl above 1.1 V (%.3f V)", model.vctrl));

        write_register(HOLD_TIME_LOW, 8'h08);
        write_register(HOLD_TIME_HIGH, 8'h07);
        write_register(BAND_MANUAL, 8'd13);
        hold_and_relock(1800, "a manual change back to band 13");
        check(lol === 1'b0, "a manual band change is not a loss of lock");
    endtask

    // The tank moves with gm, so the second comparison picks another band
    int band_at_trim = -1;
    always @(posedge clk) if (band_at_trim < 0 && gm === 4'd14) band_at_trim = band;

    task automatic case_gm_tank();
        int calibration_cycles, lock_cycles;
        reset_and_release();
        calibrate(14, 14, 8, calibration_cycles, lock_cycles);
        check(band_at_trim == 13,
              $sformatf("the comparison at the largest gm must pick band 13, picked %0d", band_at_trim));
    endtask

    // Detector falling settling of 100 cycles, trim wait set to 110
    task automatic case_slow_detector();
        int calibration_cycles, lock_cycles;
        reset_and_release();
        write_register(TRIM_WAIT_LOW, 8'd110);
        write_register(CONTROL, CONTROL_AUTO | 8'h01);
        calibrate(13, 13, 8, calibration_cycles, lock_cycles);
    endtask

    // Calibration that cannot succeed ends in a defined state
    task automatic check_failed(input logic [2:0] cause, input string reason);
        int waited;
        logic [7:0] value;
        wait_calibration(FAIL_LIMIT, waited);
        check(cal_fail === 1'b1 && cal_done === 1'b0,
              $sformatf("%s must end in cal_fail within %0d cycles", reason, FAIL_LIMIT));
        read_register(STATUS, value);
        check(value[6:4] == cause, $sformatf("STATUS must give fail cause %0d for %s, gave %0d",
                                             cause, reason, value[6:4]));
        read_register(STATE, value);
        check(value[3:0] == STATE_FAIL, "a failed calibration must end in the FAIL state");
        check(vco_en === 1'b0 && gm === 4'd0 && cp_en === 1'b0 && hold === 1'b1 && lock === 1'b0,
              "the FAIL state must stop the oscillator with gm 0, stop the pump and hold vctrl");
    endtask

    task automatic case_failure(input logic [2:0] cause, input string reason);
        int waited;
        logic [25:0] settled;
        reset_and_release();
        check_failed(cause, reason);
        repeat (4) @(posedge clk);
        settled = outputs;
        repeat (3000) @(posedge clk);
        check(outputs === settled, "outputs must stay put in the FAIL state");
        write_register(CONTROL, CONTROL_AUTO | 8'h01);
        repeat (4) @(posedge clk);
        check(cal_fail === 1'b0, "a start written after a failure must begin a new calibration");
        wait_calibration(FAIL_LIMIT, waited);
        check(cal_fail === 1'b1, "the repeated calibration must fail again");
    endtask

    // Oscillator enable cleared in lock, then set again
    task automatic case_enable();
        int calibration_cycles, lock_cycles;
        logic [7:0] value;
        reset_and_release();
        repeat (100) @(posedge clk);
        check(bias_en === 1'b1 && vco_en === 1'b0 && gm === 4'd0,
              "while the bias starts the oscillator must be off with gm 0");
        calibrate(13, 13, 8, calibration_cycles, lock_cycles);
        repeat (500) @(posedge clk);

        write_register(CONTROL, CONTROL_NO_VCO);
        #1;
        check(vco_en === 1'b0 && gm === 4'd0,
              "clearing the oscillator enable must set vco_en low and gm 0 at once");
        repeat (4) @(posedge clk);
        check(model.running === 1'b0, "the tank must stop while vco_en is low");
        check(lol === 1'b1 && lock === 1'b0 && cal_done === 1'b0 && hold === 1'b1 && cp_en === 1'b0,
              "clearing the oscillator enable in lock must set lol, assert hold and stop the pump");
        repeat (3000) @(posedge clk);
        read_register(STATE, value);
        check(value[3:0] == STATE_START && cal_fail === 1'b0 && vco_en === 1'b0 && gm === 4'd0,
              "with the oscillator enable cleared the sequence must wait in START with gm 0");

        write_register(STATUS, 8'h08);
        repeat (2) @(posedge clk);
        check(lol === 1'b1, "a clear of lol before lock returns must leave it set");
        loss_pending = 1'b1;
        write_register(CONTROL, CONTROL_AUTO);
        calibrate(13, 13, 8, calibration_cycles, lock_cycles);
    endtask

    // Restart by the oscillator watch: START at the largest gm, hold asserted,
    // pump off, lock and cal_done low, lol set
    task automatic expect_restart(input int earliest, input int latest, input logic [4:0] start_band,
                                  input string cause);
        int waited;
        logic [7:0] value;
        waited = 0;
        while (!(gm === 4'd15 && hold === 1'b1 && band === start_band) && waited < latest + 8) begin
            @(posedge clk);
            waited++;
        end
        check(waited >= earliest && waited <= latest,
              $sformatf("%s must restart the calibration %0d to %0d cycles after it, took %0d",
                        cause, earliest, latest, waited));
        check(hold === 1'b1 && cp_en === 1'b0 && lock === 1'b0 && cal_done === 1'b0 && lol === 1'b1,
              $sformatf("the restart after %s must assert hold, stop the pump, clear lock and cal_done and set lol",
                        cause));
        check(band === start_band && vco_en === 1'b1,
              $sformatf("the restart after %s must start at band %0d", cause, start_band));
        read_register(STATE, value);
        check(value[3:0] == STATE_START, $sformatf("the restart after %s must begin in START", cause));
        $display("%s: restart %0d cycles after %s", case_name, waited, cause);
        loss_pending = 1'b1;
    endtask

    // A loss after the last restart allowed ends in FAIL instead
    task automatic expect_give_up(input int earliest, input int latest, input string cause);
        int  waited;
        bit  restarted;
        logic [3:0] gm_before;
        logic [4:0] band_before;
        waited    = 0;
        restarted = 1'b0;
        // A restart moves gm up to 15 and the band to 16, and a trim may
        // already have left gm at 15, so either move counts
        gm_before   = gm;
        band_before = band;
        while (cal_fail !== 1'b1 && waited < latest + 8) begin
            @(posedge clk);
            waited++;
            if ((gm === 4'd15 && gm_before !== 4'd15) || (band === 5'd16 && band_before !== 5'd16))
                restarted = 1'b1;
            gm_before   = gm;
            band_before = band;
        end
        check(waited >= earliest && waited <= latest,
              $sformatf("%s must end the calibration in FAIL %0d to %0d cycles after it, took %0d",
                        cause, earliest, latest, waited));
        check(!restarted, $sformatf("%s must not restart the calibration", cause));
        check(lol === 1'b1, $sformatf("%s must set lol", cause));
        check_failed(OSCILLATOR_LOST, cause);
        $display("%s: FAIL %0d cycles after %s", case_name, waited, cause);
    endtask

    // Lock, then a slip, so the case goes on in hold
    task automatic lock_then_hold();
        int calibration_cycles, lock_cycles;
        reset_and_release();
        calibrate(13, 13, 8, calibration_cycles, lock_cycles);
        repeat (500) @(posedge clk);
        #2 model.phase_step(16.0);
        repeat (12) @(posedge clk);
        check(hold === 1'b1 && lol === 1'b1, "a cycle slip must start a hold");
        write_register(STATUS, 8'h08);
        repeat (500) @(posedge clk);
        check(hold === 1'b1 && lol === 1'b1, "a clear of lol in a hold must leave lol set and the hold going");
        loss_pending = 1'b1;
    endtask

    // Calibration after a restart, then a stop of the tank before lock
    task automatic stop_before_lock(input int gm_expected, input int least);
        int waited;
        wait_calibration(CAL_LIMIT, waited);
        check(cal_done === 1'b1 && gm == gm_expected,
              $sformatf("the calibration after a restart must end at gm %0d, ended at %0d", gm_expected, gm));
        repeat (100) @(posedge clk);
        check(lock === 1'b0, "lock must still be low when the tank stops");
        #2 model.stall(least);
    endtask

    // Tank stops in lock and starts again from gm 9 up. The relock clears the
    // restart count, so the next stop in lock and one more before lock both
    // restart, and only the third loss without a lock ends in FAIL.
    task automatic case_track_stop();
        int calibration_cycles, lock_cycles;
        reset_and_release();
        calibrate(13, 13, 8, calibration_cycles, lock_cycles);
        repeat (500) @(posedge clk);
        #2 model.stall(9);
        expect_restart(FB_WATCH, FB_WATCH + 8, 5'd16, "a tank that stops in lock");
        calibrate(13, 13, 11, calibration_cycles, lock_cycles);

        repeat (500) @(posedge clk);
        #2 model.stall(12);
        expect_restart(FB_WATCH, FB_WATCH + 8, 5'd16, "a second stop in lock");
        stop_before_lock(14, 15);
        expect_restart(FB_WATCH, FB_WATCH + 8, 5'd16, "a stop before the relock");
        stop_before_lock(15, 16);
        expect_give_up(FB_WATCH + 1, FB_WATCH + 9, "a second stop before the relock");
    endtask

    // gm raised in TRACK, one code a trim wait from AMP_WATCH cycles of
    // amp_hi low, with the loop left running
    localparam int RAISE_WAIT = 32 + 2;     // default trim wait and the synchroniser

    task automatic expect_raise(input int target, input int limit, input bit paced, input string cause);
        int previous, since, waited, upset;
        previous = gm;
        since    = -1;
        waited   = 0;
        upset    = 0;
        while (gm !== target && waited < limit) begin
            @(posedge clk);
            #1;
            waited++;
            if (since >= 0) since++;
            if (hold !== 1'b0 || cp_en !== 1'b1 || lol !== 1'b0) upset++;
            if (gm !== previous) begin
                check(gm == previous + 1, $sformatf("%s must raise gm one code at a time, moved %0d to %0d",
                                                    cause, previous, gm));
                if (paced && since >= 0)
                    check(since == RAISE_WAIT, $sformatf("%s must raise gm every %0d cycles, raised after %0d",
                                                         cause, RAISE_WAIT, since));
                else if (paced)
                    check(waited >= AMP_WATCH && waited <= AMP_WATCH + 24,
                          $sformatf("%s must raise gm %0d to %0d cycles after it, raised after %0d",
                                    cause, AMP_WATCH, AMP_WATCH + 24, waited));
                since    = 0;
                previous = gm;
            end
        end
        check(gm === target, $sformatf("%s must raise gm to %0d, left it at %0d", cause, target, gm));
        check(upset == 0, $sformatf("%s must leave the loop running with no hold and no lol (%0d cycles not)",
                                    cause, upset));
        $display("%s: gm raised to %0d, %0d cycles after %s", case_name, gm, waited, cause);
    endtask

    // The amplitude falls under the threshold in lock. gm rises to the code
    // that holds it, and the loop stays in lock throughout.
    task automatic case_amplitude_lock();
        int calibration_cycles, lock_cycles, falls;
        reset_and_release();
        calibrate(13, 13, 8, calibration_cycles, lock_cycles);
        repeat (500) @(posedge clk);
        falls = lock_falls;
        #2 model.fade(0.6);
        expect_raise(13, AMP_WATCH + 40 + 16 * RAISE_WAIT, 1'b1, "an amplitude 0.6 of its trimmed value");
        repeat (5000) @(posedge clk);
        check(gm === 4'd13 && lock === 1'b1 && lol === 1'b0 && cal_done === 1'b1 && lock_falls == falls,
              "gm must stay at 13 and lock stay high with no fall once gm has brought amp_hi back");
    endtask

    // A tank drift of -0.6 % over 200 us whose amplitude falls with it, 30 %
    // at the end. gm follows it up two codes, and the loop stays in lock.
    task automatic case_amplitude_drift();
        int calibration_cycles, lock_cycles, falls;
        reset_and_release();
        calibrate(13, 13, 8, calibration_cycles, lock_cycles);
        repeat (500) @(posedge clk);
        falls = lock_falls;
        #2 model.drift(-0.006, 200e-6);
        expect_raise(10, 20000 + AMP_WATCH + 40, 1'b0, "an amplitude that falls with the drift");
        repeat (5000) @(posedge clk);
        check(gm === 4'd10 && lock === 1'b1 && lol === 1'b0 && hold === 1'b0 && lock_falls == falls,
              $sformatf("gm must end at 10 (%0d) with the loop in lock throughout the drift", gm));
    endtask

    // amp_hi dips and chatters in lock with no action, then the amplitude
    // collapses at every gm, which raises gm to the top and then restarts
    task automatic case_track_fade();
        int calibration_cycles, lock_cycles;
        reset_and_release();
        calibrate(13, 13, 8, calibration_cycles, lock_cycles);
        repeat (500) @(posedge clk);
        for (int dip = 0; dip < 6; dip++) begin
            #2 model.fade(0.8);
            repeat (AMP_WATCH - 60) @(posedge clk);
            #2 model.fade(1.0);
            repeat (20) @(posedge clk);
        end
        repeat (AMP_WATCH) @(posedge clk);
        check(lock === 1'b1 && lol === 1'b0 && cal_done === 1'b1 && gm === 4'd8,
              "amp_hi low for less than the watch at a time must leave gm and the loop alone");
        #2 model.fade(0.4);
        expect_raise(15, AMP_WATCH + 40 + 16 * RAISE_WAIT, 1'b1, "an amplitude collapse in lock");
        expect_restart(RAISE_WAIT - 4, RAISE_WAIT + 4, 5'd16, "amp_hi still low at the largest gm");
        check_failed(NO_AMPLITUDE, "a restart whose tank stays under the threshold");
    endtask

    // Tank stops in a hold and never starts again
    task automatic case_hold_stop();
        lock_then_hold();
        #2 model.stall(16);
        expect_restart(FB_WATCH, FB_WATCH + 8, 5'd16, "a tank that stops in a hold");
        check_failed(NO_AMPLITUDE, "a restart whose tank cannot start");
    endtask

    // Amplitude falls under the threshold in a hold, and the trim ends at gm 11
    task automatic case_hold_fade();
        int calibration_cycles, lock_cycles;
        lock_then_hold();
        #2 model.fade(0.8);
        expect_restart(AMP_WATCH, AMP_WATCH + 24, 5'd16, "an amplitude collapse in a hold");
        calibrate(13, 13, 11, calibration_cycles, lock_cycles);
        check(cycles_between(start_entry, search_start) == HOLD_DEFAULT,
              $sformatf("a restart from a hold must start the band search after the %0d-cycle hold alone, started after %0d",
                        HOLD_DEFAULT, cycles_between(start_entry, search_start)));
    endtask

    // Bands 0.45 and 0.55 of a step from the target. Each run starts the tank
    // later by an eighth of an fb period, which moves the counters' phase.
    // The pump stays off, so vctrl stays at vmid and later runs need only a
    // short hold.
    localparam int TIE_PHASES = 8;

    task automatic case_tie(input int nearer);
        int waited, right;
        real start_delay, fb_period;
        reset_and_release();
        write_register(CONTROL, CONTROL_NO_PUMP);
        start_delay = model.vco_start;
        fb_period   = 16.0 / model.f_band[16];
        right       = 0;
        for (int phase = 0; phase < TIE_PHASES; phase++) begin
            model.vco_start = start_delay + phase * fb_period / TIE_PHASES;
            if (phase > 0) begin
                write_register(CONTROL, CONTROL_NO_PUMP | 8'h01);
                while (vco_en !== 1'b0) @(posedge clk);
            end
            waited = 0;
            while (gm !== 4'd14 && waited < CAL_LIMIT) begin
                @(posedge clk);
                waited++;
            end
            check(gm === 4'd14, $sformatf("start phase %0d: the gm trim must begin", phase));
            check(band == nearer, $sformatf("start phase %0d: the comparison must pick band %0d, picked %0d",
                                            phase, nearer, band));
            check(model.vctrl > model.vmid - 0.001 && model.vctrl < model.vmid + 0.001,
                  $sformatf("start phase %0d: vctrl must be held at vmid (%.4f V)", phase, model.vctrl));
            if (band == nearer) right++;
            if (phase == 0) begin
                write_register(HOLD_TIME_LOW, 8'd64);
                write_register(HOLD_TIME_HIGH, 8'd0);
            end
        end
        wait_calibration(CAL_LIMIT, waited);
        check(cal_done === 1'b1 && band == nearer,
              $sformatf("the calibration must end at band %0d, ended at %0d", nearer, band));
        $display("%s: band %0d picked at %0d of %0d start phases", case_name, nearer, right, TIE_PHASES);
    endtask

    // Manual gm moves one code per trim wait, from the manual start on
    localparam int WALK_WAIT = 20;
    real amp_rise = -1.0;
    always @(posedge amp_hi) amp_rise = $realtime;

    task automatic walk_gm(input int target, input bit at_start, input string cause);
        int previous, since, waited;
        real first_step;
        previous   = gm;
        since      = -1;
        waited     = 0;
        first_step = -1.0;
        while (gm !== target && waited < 40 * (WALK_WAIT + 2)) begin
            @(posedge clk);
            #1;
            waited++;
            if (since >= 0) since++;
            if (gm !== previous) begin
                check(target > previous ? gm == previous + 1 : gm == previous - 1,
                      $sformatf("%s must move gm one code toward %0d, moved %0d to %0d",
                                cause, target, previous, gm));
                if (since >= 0)
                    check(since == WALK_WAIT + 2,
                          $sformatf("%s must step gm every %0d cycles, stepped after %0d",
                                    cause, WALK_WAIT + 2, since));
                if (first_step < 0.0) first_step = $realtime;
                since    = 0;
                previous = gm;
            end
        end
        check(gm === target, $sformatf("%s must bring gm to %0d, left it at %0d", cause, target, gm));
        check(vco_en === 1'b1, $sformatf("%s must walk gm with the oscillator enabled", cause));
        if (at_start)
            check(amp_rise > 0.0 && first_step > amp_rise,
                  $sformatf("%s must walk gm down only after amp_hi has risen", cause));
    endtask

    task automatic case_manual_gm();
        int waited;
        reset_and_release();
        write_register(TRIM_WAIT_LOW, WALK_WAIT);
        write_register(BAND_MANUAL, 8'd13);
        write_register(GM_MANUAL, 8'd0);
        write_register(CONTROL, CONTROL_MANUAL | 8'h01);
        waited = 0;
        while (vco_en !== 1'b1 && waited < 400) begin
            @(posedge clk);
            waited++;
        end
        #1;
        check(gm === 4'd15, "the manual start must begin at gm 15");
        walk_gm(0, 1'b1, "the manual start");
        wait_calibration(CAL_LIMIT, waited);
        check(cal_done === 1'b1, "the manual start must end in cal_done");
        wait_lock(LOCK_LIMIT, waited);
        check(lock === 1'b1, "the manual codes must lock");

        write_register(GM_MANUAL, 8'd15);
        walk_gm(15, 1'b0, "a manual write from 0 to 15");
        hold_and_relock(HOLD_DEFAULT, "a manual write from 0 to 15");

        write_register(GM_MANUAL, 8'd1);
        walk_gm(1, 1'b0, "a manual write from 15 to 1");
        hold_and_relock(HOLD_DEFAULT, "a manual write from 15 to 1");
        check(lol === 1'b0, "a manual gm change is not a loss of lock");
    endtask

    // Manual gm under the code that holds the tank. Every start at gm 15
    // reaches TRACK with the tank stopped on the walk down, and the third
    // loss without a lock ends in FAIL. A start written then clears the
    // count, so its first loss restarts again, and a code that holds the
    // tank then locks.
    task automatic case_restart_limit();
        int waited;
        logic [25:0] settled;
        reset_and_release();
        write_register(TRIM_WAIT_LOW, WALK_WAIT);
        write_register(BAND_MANUAL, 8'd13);
        write_register(GM_MANUAL, 8'd2);
        write_register(CONTROL, CONTROL_MANUAL | 8'h01);
        for (int loss = 1; loss <= RESTARTS + 1; loss++) begin
            wait_calibration(CAL_LIMIT, waited);
            check(cal_done === 1'b1 && gm === 4'd2 && model.running === 1'b0,
                  $sformatf("start %0d must end in cal_done at gm 2 with the tank stopped", loss));
            if (loss <= RESTARTS)
                expect_restart(FB_WATCH, FB_WATCH + 8, 5'd13, $sformatf("loss %0d of a tank stopped at gm 2", loss));
            else
                expect_give_up(FB_WATCH + 1, FB_WATCH + 9, "loss 3 of a tank stopped at gm 2");
        end

        repeat (4) @(posedge clk);
        settled = outputs;
        repeat (3000) @(posedge clk);
        check(outputs === settled, "outputs must stay put in the FAIL state");
        check(model.running === 1'b0, "the tank must stay stopped in the FAIL state");

        write_register(CONTROL, CONTROL_MANUAL | 8'h01);
        repeat (4) @(posedge clk);
        check(cal_fail === 1'b0 && lol === 1'b0, "a start written after a failure must begin a new calibration");
        wait_calibration(CAL_LIMIT, waited);
        check(cal_done === 1'b1 && gm === 4'd2, "the new start must end in cal_done at gm 2");
        expect_restart(FB_WATCH, FB_WATCH + 8, 5'd13, "the first loss after a new start");
        write_register(GM_MANUAL, 8'd7);
        wait_calibration(CAL_LIMIT, waited);
        check(cal_done === 1'b1 && gm === 4'd7 && model.running === 1'b1,
              "the restart must end in cal_done at GM_MANUAL 7 with the tank running");
        wait_lock(LOCK_LIMIT, waited);
        check(lock === 1'b1, $sformatf("GM_MANUAL 7 must lock within %0d cycles of cal_done", LOCK_LIMIT));
    endtask

    // Varactor gates that settle slowly from the bias start. The band search
    // waits for them from the rise of bias_en, a restart with the bias on
    // starts it after the hold alone, and a start after the bias was off
    // waits again.
    localparam real GATE_WINDOW = 0.001;     // V, gates taken as settled

    task automatic check_gate_wait(input string cause);
        real expected;
        check(cycles_between(bias_rise, search_start) == search_due(),
              $sformatf("after %s the band search must start %0d cycles after bias_en rises, started after %0d",
                        cause, search_due(), cycles_between(bias_rise, search_start)));
        check(gate_at_search > -GATE_WINDOW && gate_at_search < GATE_WINDOW,
              $sformatf("after %s the gates must be within 1 mV of their bias when the band search starts (%.3f mV)",
                        cause, gate_at_search * 1e3));

        // The model's own settling, from the end of the bias start-up
        expected = model.gate_offset
                   * $exp(-((search_start - bias_rise) * 1e-9 - model.bias_start) / model.gate_tau);
        check(gate_at_search / expected > 0.98 && gate_at_search / expected < 1.02,
              $sformatf("the model's gates must settle with gate_tau from the bias start (%.4f mV, expected %.4f mV)",
                        gate_at_search * 1e3, expected * 1e3));
    endtask

    task automatic case_gate_settle();
        int calibration_cycles, lock_cycles;
        real step, shift;
        reset_and_release();

        // The tank at the end of the first hold must still be well off, or
        // the case would not test the wait
        wait (dut.state == STATE_START);
        repeat (HOLD_DEFAULT) @(posedge clk);
        step  = model.f_band[12] - model.f_band[13];
        shift = model.tuning(model.vmid - model.gate_settle) - model.tuning(model.vmid);
        check(shift > 0.05 * step,
              $sformatf("the gates must move the tank by over 0.05 of a step at the end of the first hold, moved %.3f",
                        shift / step));

        calibrate(13, 13, 8, calibration_cycles, lock_cycles);
        check_gate_wait("reset");
        check(band_at_trim == 13,
              $sformatf("the comparison at the largest gm must pick band 13, picked %0d", band_at_trim));
        $display("%s: band search %0d cycles after bias_en with the gates %.3f mV off, tank %.2f MHz off at the end of the first hold",
                 case_name, cycles_between(bias_rise, search_start), gate_at_search * 1e3, shift * 1e-6);

        // Restart in lock with the bias on
        repeat (500) @(posedge clk);
        #2 model.stall(9);
        expect_restart(FB_WATCH, FB_WATCH + 8, 5'd16, "a tank that stops in lock");
        calibrate(13, 13, 11, calibration_cycles, lock_cycles);
        check(cycles_between(start_entry, search_start) == HOLD_DEFAULT,
              $sformatf("a restart with the bias on must start the band search after the %0d-cycle hold alone, started after %0d",
                        HOLD_DEFAULT, cycles_between(start_entry, search_start)));
        $display("%s: band search %0d cycles after the restart", case_name,
                 cycles_between(start_entry, search_start));

        // Start after the bias was off
        model.stall(0);
        repeat (500) @(posedge clk);
        write_register(CONTROL, CONTROL_NO_BIAS);
        repeat (100) @(posedge clk);
        check(bias_en === 1'b0 && model.running === 1'b0, "clearing the bias enable must stop the bias and the tank");
        write_register(CONTROL, CONTROL_AUTO | 8'h01);
        calibrate(13, 13, 8, calibration_cycles, lock_cycles);
        check_gate_wait("a start with the bias off");
        $display("%s: band search %0d cycles after bias_en again, gates %.3f mV off", case_name,
                 cycles_between(bias_rise, search_start), gate_at_search * 1e3);
    endtask

    // --------------------------------------------------------------------------
    // Run
    // --------------------------------------------------------------------------

    real case_limit_us = 5000.0;

    initial begin
        void'($value$plusargs("case=%s", case_name));
        #0.5 rst_n = 1'b0;
        #0.1 watch_unknowns = 1'b1;

        if (case_name == "reset")                   case_reset();
        else if (case_name == "normal")             case_calibrate(13, 13, 8);
        else if (case_name == "offset_020")         case_calibrate(13, 13, 8);
        else if (case_name == "offset_045")         case_calibrate(13, 13, 8);
        else if (case_name == "range_top")          case_calibrate(0, 0, 8);
        else if (case_name == "range_bottom")       case_calibrate(31, 31, 8);
        else if (case_name == "railed")             case_railed(-0.16, -0.14, 5000);
        else if (case_name == "railed_slow")        case_railed(-0.037, -0.030, 40000);
        else if (case_name == "no_band_holds")      case_no_band_holds();
        else if (case_name == "drift_down")         case_drift(-0.01, 11, 0.0, 0);
        else if (case_name == "drift_up")           case_drift(0.01, 13, 0.0, 0);
        else if (case_name == "drift_back")         case_drift(-0.01, 11, 0.015, 14);
        else if (case_name == "slip")               case_slip();
        else if (case_name == "manual_band")        case_manual_band();
        else if (case_name == "gm_tank")            case_gm_tank();
        else if (case_name == "slow_detector")      case_slow_detector();
        else if (case_name == "band_missed")        case_failure(BAND_MISSED, "a target beyond every band");
        else if (case_name == "no_amplitude")       case_failure(NO_AMPLITUDE, "an oscillator whose amp_hi never rises");
        else if (case_name == "amplitude_stuck")    case_failure(AMPLITUDE_STUCK, "an amp_hi that stays high at gm 0");
        else if (case_name == "enable")             case_enable();
        else if (case_name == "track_stop")         case_track_stop();
        else if (case_name == "track_fade")         case_track_fade();
        else if (case_name == "amplitude_lock")     case_amplitude_lock();
        else if (case_name == "amplitude_drift")    case_amplitude_drift();
        else if (case_name == "hold_stop")          case_hold_stop();
        else if (case_name == "hold_fade")          case_hold_fade();
        else if (case_name == "tie_above")          case_tie(13);
        else if (case_name == "tie_below")          case_tie(14);
        else if (case_name == "manual_gm")          case_manual_gm();
        else if (case_name == "restart_limit")      case_restart_limit();
        else if (case_name == "gate_settle")        case_gate_settle();
        else                                        check(1'b0, "unknown case");

        check(pump_in_hold == 0, $sformatf("the pump was enabled in hold on %0d cycles", pump_in_hold));
        check(track_off_loop == 0, $sformatf("track was high in hold or with the pump off on %0d cycles",
                                             track_off_loop));
        check(gm_while_off == 0, $sformatf("gm was not 0 with vco_en low on %0d cycles", gm_while_off));
        check(gm_drops == 0, $sformatf("gm fell by more than one code at once %0d times", gm_drops));
        check(lock_after_wrap == 0, $sformatf("lock was high 8 cycles after a slip %0d times", lock_after_wrap));
        check(lol_cleared_unlocked == 0,
              $sformatf("lol fell with lock low, outside a new start, %0d times", lol_cleared_unlocked));
        if (case_name != "reset")
            check(unknown_mask == '0, $sformatf("outputs went unknown after reset (mask %h)", unknown_mask));
        else
            $display("unknown_outputs = %0d", $countones(unknown_mask));
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(case_limit_us * 1000.0);
        check(1'b0, $sformatf("the case did not finish within %.0f us", case_limit_us));
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
