// =============================================================================
// step_tb.sv            Model run from a given loop state
// =============================================================================

`timescale 1ps/1fs

module step_tb;

    // -------------------------------------------------------------------------
    // Run settings from plusargs
    // -------------------------------------------------------------------------

    real    vctrl_start, vc1_start, vgate_start, error_start, period;
    integer band_code, gm_code, cycles, handle, cycle;
    string  out_path;

    reg       ref_clock = 1'b0;
    reg       bias_en = 1'b0, vco_en = 1'b0, cp_en = 1'b0, hold = 1'b0;
    reg [4:0] band = 5'd0;
    reg [3:0] gm = 4'd0;
    wire      fb, amp_hi;

    aldra_model dut (ref_clock, bias_en, vco_en, cp_en, hold, band, gm, fb, amp_hi);

    initial begin
        if (!$value$plusargs("vctrl=%f", vctrl_start)) $fatal(1, "step_tb: no +vctrl");
        if (!$value$plusargs("vc1=%f", vc1_start)) $fatal(1, "step_tb: no +vc1");
        if (!$value$plusargs("vgate=%f", vgate_start)) vgate_start = 0;
        if (!$value$plusargs("error=%f", error_start)) $fatal(1, "step_tb: no +error (s)");
        if (!$value$plusargs("band=%d", band_code)) $fatal(1, "step_tb: no +band");
        if (!$value$plusargs("gm=%d", gm_code)) $fatal(1, "step_tb: no +gm");
        if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "step_tb: no +cycles");
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "step_tb: no +out");
        if (!$value$plusargs("period=%f", period)) period = 10e-9;
        if (error_start <= -0.5 * period || error_start >= 0.5 * period)
            $fatal(1, "step_tb: the phase error must lie within half a period");

        // reference
        forever #(0.5 * period * 1e12) ref_clock = !ref_clock;
    end

    // -------------------------------------------------------------------------
    // Start, preset half a period before a reference edge, and record
    // -------------------------------------------------------------------------

    initial begin
        #1000;
        band = band_code;
        gm = gm_code;
        bias_en = 1'b1;
        vco_en = 1'b1;
        wait (dut.running);

        @(negedge ref_clock);
        dut.preset(vctrl_start, vc1_start, vgate_start, 0.5 * period + error_start);
        cp_en = 1'b1;

        handle = $fopen(out_path, "w");
        if (handle == 0) $fatal(1, "step_tb: cannot write %s", out_path);
        $fdisplay(handle, "cycle phase_error_s vctrl_v vc1_v");
        for (cycle = 0; cycle < cycles; cycle = cycle + 1) begin
            @(dut.cycle_done);
            $fdisplay(handle, "%0d %.6e %.6f %.6f", cycle, dut.phase_error, dut.vctrl, dut.vc1);
        end
        $fclose(handle);
        $finish;
    end

endmodule
