// =============================================================================
// aldra_model.sv        Real-number model of the ALDRA loop
// =============================================================================

`timescale 1ps/1fs

module aldra_model (
    // ref is a keyword of SystemVerilog, so the port is the escaped name
    // \ref and is connected as .\ref (clock) or by position
    input  wire       \ref ,
    input  wire       bias_en,
    input  wire       vco_en,
    input  wire       cp_en,
    input  wire       hold,
    input  wire [4:0] band,
    input  wire [3:0] gm,
    output reg        fb,
    output reg        amp_hi
);

    // -------------------------------------------------------------------------
    // Parameters from the +model_params file
    // -------------------------------------------------------------------------

    localparam integer BANDS = 32;
    localparam integer CODES = 16;
    localparam integer NAMED    = 33;        // scalar names below
    localparam integer REQUIRED = 29;        // the first ones, with no default

    real icp_up, icp_dn, leak, pfd_reset;
    real r1, c1, c2, c_var, c_gate, r_gate, r_hold, vmid, vctrl_min, vctrl_max;
    real f_band [0:BANDS-1];
    real gm_ref, tank_shift_gm, kvco, tune_centre, tune_width, kvco_band;
    real amp_gm [0:CODES-1];
    real amp_band, amp_band_slope, det_threshold, det_settle_rise, det_settle_fall;
    real bias_start, vco_start, ref_error_ppm, phase_step_gap;
    real amp_sustain;    // V, least amplitude the tank can hold
    real gate_tau;       // s, settling of the varactor gates' bias
    real gate_offset;    // V, the gates' departure from vvar as the bias starts
    real amp_drift;      // relative fall of the amplitude per relative drift
    real tune_origin;    // the tuning curve's tanh at vmid
    integer kvco_code;   // kvco_band as a band code

    reg [NAMED-1:0]  seen;
    reg [BANDS-1:0]  seen_band;
    reg [CODES-1:0]  seen_amp;

    function automatic string scalar_name(input integer index);
        case (index)
            0:  scalar_name = "icp_up";
            1:  scalar_name = "icp_dn";
            2:  scalar_name = "leak";
            3:  scalar_name = "pfd_reset";
            4:  scalar_name = "r1";
            5:  scalar_name = "c1";
            6:  scalar_name = "c2";
            7:  scalar_name = "c_var";
            8:  scalar_name = "c_gate";
            9:  scalar_name = "r_gate";
            10: scalar_name = "r_hold";
            11: scalar_name = "vmid";
            12: scalar_name = "vctrl_min";
            13: scalar_name = "vctrl_max";
            14: scalar_name = "gm_ref";
            15: scalar_name = "tank_shift_gm";
            16: scalar_name = "kvco";
            17: scalar_name = "tune_centre";
            18: scalar_name = "tune_width";
            19: scalar_name = "kvco_band";
            20: scalar_name = "amp_band";
            21: scalar_name = "amp_band_slope";
            22: scalar_name = "det_threshold";
            23: scalar_name = "det_settle_rise";
            24: scalar_name = "det_settle_fall";
            25: scalar_name = "bias_start";
            26: scalar_name = "vco_start";
            27: scalar_name = "ref_error_ppm";
            28: scalar_name = "phase_step_gap";
            29: scalar_name = "amp_sustain";
            30: scalar_name = "gate_tau";
            31: scalar_name = "gate_offset";
            32: scalar_name = "amp_drift";
            default: scalar_name = "";
        endcase
    endfunction

    function automatic integer scalar_index(input string name);
        integer index;
        scalar_index = -1;
        for (index = 0; index < NAMED; index = index + 1)
            if (scalar_name(index) == name) scalar_index = index;
    endfunction

    task automatic set_scalar(input integer index, input real value);
        case (index)
            0:  icp_up = value;
            1:  icp_dn = value;
            2:  leak = value;
            3:  pfd_reset = value;
            4:  r1 = value;
            5:  c1 = value;
            6:  c2 = value;
            7:  c_var = value;
            8:  c_gate = value;
            9:  r_gate = value;
            10: r_hold = value;
            11: vmid = value;
            12: vctrl_min = value;
            13: vctrl_max = value;
            14: gm_ref = value;
            15: tank_shift_gm = value;
            16: kvco = value;
            17: tune_centre = value;
            18: tune_width = value;
            19: kvco_band = value;
            20: amp_band = value;
            21: amp_band_slope = value;
            22: det_threshold = value;
            23: det_settle_rise = value;
            24: det_settle_fall = value;
            25: bias_start = value;
            26: vco_start = value;
            27: ref_error_ppm = value;
            28: phase_step_gap = value;
            29: amp_sustain = value;
            30: gate_tau = value;
            31: gate_offset = value;
            32: amp_drift = value;
        endcase
    endtask

    // Table entries are f_band_00 to f_band_31 and amp_gm_00 to amp_gm_15
    function automatic integer table_index(input string name, input string prefix,
                                           input integer size);
        string digits;
        integer index;
        table_index = -1;
        if (name.len() == prefix.len() + 2 && name.substr(0, prefix.len() - 1) == prefix) begin
            digits = name.substr(prefix.len(), prefix.len() + 1);
            if (digits[0] >= "0" && digits[0] <= "9" && digits[1] >= "0" && digits[1] <= "9") begin
                index = digits.atoi();
                if (index < size) table_index = index;
            end
        end
    endfunction

    task automatic read_parameters;
        string path, line, name;
        real value;
        integer handle, count, index, number;
        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "aldra_model: no +model_params=FILE given");
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "aldra_model: cannot open %s", path);
        seen = 0;
        seen_band = 0;
        seen_amp = 0;
        number = 0;
        // The blocks bench writes none of these. An amp_sustain of 0 never
        // stops the tank, a gate_offset of 0 leaves the gates settled, and an
        // amp_drift of 0 leaves the amplitude as it is under a drift.
        amp_sustain = 0;
        gate_tau = 0;
        gate_offset = 0;
        amp_drift = 0;
        while ($fgets(line, handle) != 0) begin
            number = number + 1;
            name = "";
            count = $sscanf(line, "%s %f", name, value);
            if (count <= 0 || name.len() == 0 || name.substr(0, 0) == "#")
                continue;
            if (count != 2)
                $fatal(1, "aldra_model: %s line %0d: expected a name and a value", path, number);
            index = scalar_index(name);
            if (index >= 0) begin
                set_scalar(index, value);
                seen[index] = 1'b1;
            end else begin
                index = table_index(name, "f_band_", BANDS);
                if (index >= 0) begin
                    f_band[index] = value;
                    seen_band[index] = 1'b1;
                end else begin
                    index = table_index(name, "amp_gm_", CODES);
                    if (index >= 0) begin
                        amp_gm[index] = value;
                        seen_amp[index] = 1'b1;
                    end else
                        $fatal(1, "aldra_model: %s line %0d: unknown name %s", path, number, name);
                end
            end
        end
        $fclose(handle);
        for (index = 0; index < REQUIRED; index = index + 1)
            if (!seen[index]) $fatal(1, "aldra_model: %s has no %s", path, scalar_name(index));
        if (!(&seen_band)) $fatal(1, "aldra_model: %s lacks an f_band_NN entry", path);
        if (!(&seen_amp))  $fatal(1, "aldra_model: %s lacks an amp_gm_NN entry", path);
        if (r1 <= 0 || c1 <= 0 || c2 <= 0 || r_hold <= 0 || tune_width <= 0 || vctrl_max <= vctrl_min)
            $fatal(1, "aldra_model: %s: r1, c1, c2, r_hold and tune_width must be positive and the rails ordered", path);
        if (r_gate > 0 && (c_var <= 0 || c_gate <= 0))
            $fatal(1, "aldra_model: %s: a gate network needs c_var and c_gate", path);
        if (gate_tau < 0 || (gate_offset != 0 && gate_tau <= 0))
            $fatal(1, "aldra_model: %s: a gate_offset needs a positive gate_tau", path);
        // System functions are slow in Icarus, so their constant values are
        // kept rather than taken in every integration step
        tune_origin = $tanh((vmid - tune_centre) / tune_width);
        kvco_code = $rtoi(kvco_band);
        $display("aldra_model: parameters from %s", path);
    endtask

    // -------------------------------------------------------------------------
    // State, readable by hierarchical reference
    // -------------------------------------------------------------------------

    real vctrl;          // V, pump output and C2
    real vc1;            // V, C1 node behind R1
    real vgate;          // V, varactor gates' departure from vvar
    real gate_settle;    // V, further departure while their bias settles
    real tank_phase;     // tank cycles
    real tank_freq;      // Hz, at the last update
    real amplitude;      // V peak on the tank
    real tank_drift;     // relative move of the band table, at the last update
    real phase_error;    // s, fb edge minus its reference edge, last pair
    integer pfd_cycles;  // pairs of edges seen by the PFD
    event cycle_done;    // after each phase_error update

    reg up, dn;
    reg bias_ok, running;
    integer gm_least;    // lowest gm code that keeps the tank going
    real amp_scale;      // factor on every entry of the amplitude table
    event tank_change;   // after stall or fade
    real updated;        // s, time of the state above
    reg  ramping;        // a drift ramp that advance has not yet passed
    reg  amp_moving;     // the drift moved the amplitude since the detector looked
    real drift_from;     // relative, drift at the start of the last ramp
    real drift_to;       // relative, and at its end
    real drift_start;    // s, start of the last ramp
    real drift_end;      // s, and its end
    real next_toggle;    // tank cycles at which fb next changes
    real ref_edge, fb_edge;
    event wake;
    reg ready = 1'b0;    // parameters read

    localparam real RAIL_KNEE    = 0.05;     // V over which the pump leaves a rail
    localparam real RESOLUTION   = 2e-15;    // s, twice the time precision
    localparam real IDLE         = 1e-6;     // s between updates with the tank at rest
    localparam real STEP         = 1e-9;     // s, longest integration step
    localparam real GATE_SETTLED = 1e-9;     // V, gate_settle taken as 0

    function real now_s;
        now_s = $realtime * 1e-12;
    endfunction

    // -------------------------------------------------------------------------
    // Oscillator
    // -------------------------------------------------------------------------

    // The I-MOS varactor gives a tanh-shaped tuning curve: kvco is the gain at
    // its steepest point tune_centre, and tune_width the voltage over which the
    // gain falls to 0.42 of it. A very wide curve is a straight line of slope
    // kvco. The gain scales with the cube of the band's frequency, since
    // df/dC = -f/2C and C goes as 1/f^2.
    function real tuning(input real vtune);
        tuning = kvco * tune_width * ($tanh((vtune - tune_centre) / tune_width) - tune_origin);
    endfunction

    // Drift of the band table at time t (s), linear over the last ramp
    function real drift_at(input real t);
        if (t >= drift_end)
            drift_at = drift_to;
        else if (t <= drift_start)
            drift_at = drift_from;
        else
            drift_at = drift_from
                       + (drift_to - drift_from) * (t - drift_start) / (drift_end - drift_start);
    endfunction

    // Drift at the present time, also between updates
    function real drift_now;
        drift_now = ramping ? drift_at(now_s()) : tank_drift;
    endfunction

    // The drift moves the whole table, so the ratio of two bands stays. A
    // tank_drift of 0 gives the same doubles as the table alone.
    function real frequency(input real v_ctrl, input real v_gate);
        real ratio;
        if (!running) begin
            frequency = 0;
        end else begin
            ratio = f_band[band] / f_band[kvco_code];
            frequency = (f_band[band] * (1.0 + tank_drift) + tank_shift_gm * (gm - gm_ref)
                         + ratio * ratio * ratio * tuning(v_ctrl - v_gate - gate_settle))
                        / (1.0 + ref_error_ppm * 1e-6);
        end
    endfunction

    // Amplitude at the present codes and drift once the tank has settled
    function real held_amplitude;
        real factor;
        held_amplitude = amp_scale * amp_gm[gm] * (1.0 + amp_band_slope * (band - amp_band));
        if (amp_drift != 0) begin
            factor = 1.0 + amp_drift * drift_now();
            if (factor < 0) factor = 0;
            held_amplitude = held_amplitude * factor;
        end
    endfunction

    function real tank_amplitude;
        if (!running)
            tank_amplitude = 0;
        else
            tank_amplitude = held_amplitude();
    endfunction

    // -------------------------------------------------------------------------
    // Pump and filter
    // -------------------------------------------------------------------------

    function real pump_current(input real v);
        real up_share, dn_share;
        pump_current = leak;
        if (cp_en && bias_ok) begin
            up_share = (vctrl_max - v) / RAIL_KNEE;
            dn_share = (v - vctrl_min) / RAIL_KNEE;
            if (up_share > 1) up_share = 1;
            if (up_share < 0) up_share = 0;
            if (dn_share > 1) dn_share = 1;
            if (dn_share < 0) dn_share = 0;
            if (up) pump_current = pump_current + icp_up * up_share;
            if (dn) pump_current = pump_current - icp_dn * dn_share;
        end
    endfunction

    // Trapezoidal steps of the filter, with the varactor's gate network as a
    // third node. The system is M z' = A z + b in z = (vctrl, vc1, vgate), and
    // each step is z <- P z + q u, with u the current into vctrl.
    real p00, p01, p02, p10, p11, p12, p20, p21, p22, q0, q1, q2;

    task step_matrices(input real h);
        real g1, gh, m00, m02, m22, a00, a22, k;
        real l00, l01, l02, l11, l22, r00, r01, r11, r22, det;
        real i00, i01, i02, i11, i12, i22;
        g1 = 1.0 / r1;
        gh = hold ? 1.0 / r_hold : 0.0;
        m00 = c2 + c_var;
        if (r_gate > 0) begin
            m02 = -c_var;
            m22 = c_var + c_gate;
            a22 = -1.0 / r_gate;
        end else begin
            m02 = 0;
            m22 = 1.0;
            a22 = 0;
        end
        a00 = -g1 - gh;
        k = 0.5 * h;

        l00 = m00 - k * a00;
        l01 = -k * g1;
        l02 = m02;
        l11 = c1 + k * g1;
        l22 = m22 - k * a22;
        r00 = m00 + k * a00;
        r01 = k * g1;
        r11 = c1 - k * g1;
        r22 = m22 + k * a22;

        // Inverse of the symmetric L, whose (1,2) entry is zero
        det = l00 * l11 * l22 - l01 * l01 * l22 - l02 * l02 * l11;
        i00 = l11 * l22 / det;
        i01 = -l01 * l22 / det;
        i02 = -l02 * l11 / det;
        i11 = (l00 * l22 - l02 * l02) / det;
        i12 = l01 * l02 / det;
        i22 = (l00 * l11 - l01 * l01) / det;

        // P = inv(L) R, where R has the pattern of L
        p00 = i00 * r00 + i01 * r01 + i02 * l02;
        p01 = i00 * r01 + i01 * r11;
        p02 = i00 * l02 + i02 * r22;
        p10 = i01 * r00 + i11 * r01 + i12 * l02;
        p11 = i01 * r01 + i11 * r11;
        p12 = i01 * l02 + i12 * r22;
        p20 = i02 * r00 + i12 * r01 + i22 * l02;
        p21 = i02 * r01 + i12 * r11;
        p22 = i02 * l02 + i22 * r22;
        q0 = h * i00;
        q1 = h * i01;
        q2 = h * i02;
    endtask

    // Bring the state up to the present time with the inputs held since the
    // last update
    task advance;
        real span, h, f_before, u, target, v0, v1, v2, decay;
        integer steps, n;
        span = now_s() - updated;
        if (span > 0) begin
            steps = $rtoi(span / STEP) + 1;
            h = span / steps;
            step_matrices(h);
            target = bias_ok ? vmid : 0.0;
            decay = (bias_ok && gate_settle != 0) ? $exp(-h / gate_tau) : 1.0;
            f_before = frequency(vctrl, vgate);
            for (n = 0; n < steps; n = n + 1) begin
                u = pump_current(vctrl) + (hold ? target / r_hold : 0.0);
                v0 = vctrl;
                v1 = vc1;
                v2 = vgate;
                vctrl = p00 * v0 + p01 * v1 + p02 * v2 + q0 * u;
                vc1   = p10 * v0 + p11 * v1 + p12 * v2 + q1 * u;
                vgate = p20 * v0 + p21 * v1 + p22 * v2 + q2 * u;
                gate_settle = gate_settle * decay;
                // Each step takes the drift at its own end, the last one at now
                if (ramping) tank_drift = drift_at(n + 1 < steps ? updated + (n + 1) * h : now_s());
                tank_freq = frequency(vctrl, vgate);
                tank_phase = tank_phase + 0.5 * h * (f_before + tank_freq);
                f_before = tank_freq;
            end
        end else begin
            tank_freq = frequency(vctrl, vgate);
        end
        if (gate_settle < GATE_SETTLED && gate_settle > -GATE_SETTLED) gate_settle = 0;
        if (ramping && now_s() >= drift_end) ramping = 1'b0;
        amplitude = tank_amplitude();
        updated = now_s();
    endtask

    // -------------------------------------------------------------------------
    // Benches' handles
    // -------------------------------------------------------------------------

    // Adds a phase step of the given tank cycles. A whole divider cycle (16)
    // forward gives fb an extra edge; backward takes one away.
    task phase_step(input real cycles);
        advance();
        tank_phase = tank_phase + cycles;
        -> wake;
    endtask

    // Sets the loop's state at the present time: the filter nodes, and the
    // tank phase so that the next rising fb edge comes after `delay` seconds.
    task preset(input real v_ctrl, input real v_c1, input real v_gate, input real delay);
        real rise;
        advance();
        vctrl = v_ctrl;
        vc1 = v_c1;
        vgate = v_gate;
        up = 1'b0;
        dn = 1'b0;
        tank_freq = frequency(vctrl, vgate);
        rise = next_toggle + (fb ? 8.0 : 0.0);
        tank_phase = rise - tank_freq * delay;
        -> wake;
    endtask

    // Stops the tank at every gm code below least, now and at later starts.
    // A least of 16 stops it for good.
    task stall(input integer least);
        gm_least = least;
        -> tank_change;
    endtask

    // Scales the tank's amplitude at every code, as a collapse of the swing
    task fade(input real scale);
        amp_scale = scale;
        -> tank_change;
    endtask

    // Moves the whole band table by `fraction` more (relative, -0.01 is 1 %
    // down) linearly over `duration` seconds from now, as a temperature ramp
    // would, and holds it there. A duration of 0 is a step.
    task drift(input real fraction, input real duration);
        if (duration < 0)
            $fatal(1, "aldra_model: a drift needs a duration of 0 or more");
        advance();
        drift_from = tank_drift;
        drift_to = tank_drift + fraction;
        drift_start = now_s();
        drift_end = drift_start + duration;
        ramping = duration > 0;
        if (amp_drift != 0) amp_moving = 1'b1;
        if (!ramping) begin
            tank_drift = drift_to;
            tank_freq = frequency(vctrl, vgate);
            amplitude = tank_amplitude();
        end
        -> wake;
    endtask

    // -------------------------------------------------------------------------
    // Start-up
    // -------------------------------------------------------------------------

    integer bias_generation, vco_generation;

    always @(bias_en) begin : bias_start_up
        integer mine;
        if (!ready) wait (ready);
        advance();
        bias_generation = bias_generation + 1;
        mine = bias_generation;
        bias_ok = 1'b0;
        // The gates start from gate_offset at every bias edge and settle
        // only once the bias is up
        gate_settle = gate_offset;
        -> wake;
        if (bias_en) begin
            #(bias_start * 1e12);
            if (mine == bias_generation) begin
                advance();
                bias_ok = 1'b1;
                -> wake;
            end
        end
    end

    // The core's enable is in series with its gm switches, so the tank runs
    // only while vco_en is high, whatever gm is. A tank that starts from rest
    // sets the divider going from its low state. A tank whose settled
    // amplitude would be under amp_sustain stops, as the transistor tank does
    // at too low a gm, and starts again from rest when gm rises.
    task automatic start_tank(input integer mine);
        #(vco_start * 1e12);
        if (mine == vco_generation) begin
            advance();
            running = 1'b1;
            fb = 1'b0;
            next_toggle = tank_phase + 8.0;
            -> wake;
        end
    endtask

    always @(vco_en or bias_ok or gm or band or tank_change) begin : vco_start_up
        if (!ready) wait (ready);
        advance();
        vco_generation = vco_generation + 1;
        if (!(vco_en && bias_ok && gm >= gm_least && held_amplitude() >= amp_sustain)) begin
            running = 1'b0;
            -> wake;
        end else if (!running) begin
            fork
                start_tank(vco_generation);
            join_none
        end
    end

    // Codes and switches change the derivative, so the state is brought up to
    // date first
    always @(band or gm or cp_en or hold) begin
        if (!ready) wait (ready);
        advance();
        -> wake;
    end

    // -------------------------------------------------------------------------
    // PFD
    // -------------------------------------------------------------------------

    always @(posedge \ref ) begin
        if (!ready) wait (ready);
        advance();
        ref_edge = now_s();
        up = 1'b1;
        -> wake;
    end

    always @(posedge fb) begin
        if (!ready) wait (ready);
        advance();
        fb_edge = now_s();
        dn = 1'b1;
        -> wake;
    end

    always @(posedge up or posedge dn) begin
        if (up && dn) begin
            phase_error = fb_edge - ref_edge;
            pfd_cycles = pfd_cycles + 1;
            -> cycle_done;
            #(pfd_reset * 1e12);
            advance();
            up = 1'b0;
            dn = 1'b0;
            -> wake;
        end
    end

    // -------------------------------------------------------------------------
    // Amplitude detector, clocked by ref
    // -------------------------------------------------------------------------

    reg  above;
    real above_since;

    task detect;
        if ((tank_amplitude() > det_threshold) != above) begin
            above = tank_amplitude() > det_threshold;
            above_since = now_s();
        end
    endtask

    always @(gm or band or running or tank_change) begin
        if (!ready) wait (ready);
        #0;
        detect();
    end

    // A drift moves the amplitude between those events, so while it does the
    // detector looks again at each ref edge, and once more after the ramp.
    // The tank-stop rule (amp_sustain, gm_least) still looks only at code
    // changes and tank_change.
    always @(posedge \ref ) begin
        if (!ready) wait (ready);
        if (amp_moving) begin
            if (now_s() >= drift_end) amp_moving = 1'b0;
            detect();
        end
        if (above != amp_hi
            && now_s() - above_since >= (above ? det_settle_rise : det_settle_fall))
            amp_hi <= above;
    end

    // -------------------------------------------------------------------------
    // Divider and the kernel that times its edges
    // -------------------------------------------------------------------------

    initial begin : kernel
        real wait_s;
        read_parameters();

        fb = 1'b0;
        amp_hi = 1'b0;
        up = 1'b0;
        dn = 1'b0;
        bias_ok = 1'b0;
        running = 1'b0;
        above = 1'b0;
        above_since = 0;
        bias_generation = 0;
        vco_generation = 0;
        gm_least = 0;
        amp_scale = 1.0;
        vctrl = 0;
        vc1 = 0;
        vgate = 0;
        gate_settle = 0;
        tank_phase = 0;
        tank_freq = 0;
        amplitude = 0;
        tank_drift = 0;
        ramping = 1'b0;
        amp_moving = 1'b0;
        drift_from = 0;
        drift_to = 0;
        drift_start = 0;
        drift_end = 0;
        phase_error = 0;
        pfd_cycles = 0;
        ref_edge = 0;
        fb_edge = 0;
        updated = 0;
        next_toggle = 8.0;


        ready = 1'b1;

        forever begin
            advance();
            wait_s = IDLE;
            if (running && tank_freq > 0) begin
                if (next_toggle - tank_phase < tank_freq * RESOLUTION) begin
                    fb = !fb;
                    next_toggle = next_toggle + 8.0;
                end
                // After a forward phase step the edges it passed follow at
                // phase_step_gap, so each one reaches the PFD and the logic
                wait_s = (next_toggle - tank_phase) / tank_freq;
                if (wait_s < RESOLUTION) wait_s = phase_step_gap;
            end
            fork
                #(wait_s * 1e12);
                @(wake);
            join_any
            disable fork;
        end
    end

endmodule
