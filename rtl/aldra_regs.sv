// ==============================================================================
// aldra_regs.sv         Control and status registers
// ==============================================================================

module aldra_regs (
    input  logic        clk,
    input  logic        reset_n,

    // Bus
    input  logic [3:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    input  logic        reg_we,
    output logic [7:0]  reg_rdata,

    // Control fields
    output logic        start,
    output logic        manual,
    output logic        bias_enable,
    output logic        vco_enable,
    output logic        pump_enable,
    output logic [4:0]  band_manual,
    output logic [3:0]  gm_manual,
    output logic [3:0]  gm_margin,
    output logic [3:0]  search_shift,
    output logic [3:0]  compare_shift,
    output logic [3:0]  lock_shift,
    output logic [7:0]  band_limit,
    output logic [15:0] trim_wait,
    output logic [15:0] hold_time,
    output logic        lol_clear,

    // Status
    input  logic        cal_done,
    input  logic        cal_fail,
    input  logic [2:0]  fail_cause,
    input  logic        lock,
    input  logic        lol,
    input  logic [4:0]  band,
    input  logic [3:0]  gm,
    input  logic [7:0]  band_error,
    input  logic [3:0]  state
);

    // --------------------------------------------------------------------------
    // Addresses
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

    // --------------------------------------------------------------------------
    // Writes
    // --------------------------------------------------------------------------

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            start         <= 1'b0;
            lol_clear     <= 1'b0;
            manual        <= 1'b0;
            bias_enable   <= 1'b1;
            vco_enable    <= 1'b1;
            pump_enable   <= 1'b1;
            band_manual   <= 5'd16;
            gm_manual     <= 4'd15;
            gm_margin     <= 4'd3;
            search_shift  <= 4'd8;
            compare_shift <= 4'd12;
            lock_shift    <= 4'd14;     // 16384 cycles, the least the logic uses
            band_limit    <= 8'd22;     // half a 1.75-step span, 25.6 counts a step
            trim_wait     <= 16'd32;
            hold_time     <= 16'd4000;
        end else begin
            start     <= reg_we && reg_addr == CONTROL && reg_wdata[0];
            lol_clear <= reg_we && reg_addr == STATUS && reg_wdata[3];
            if (reg_we) begin
                case (reg_addr)
                    CONTROL: begin
                        manual      <= reg_wdata[1];
                        bias_enable <= reg_wdata[2];
                        vco_enable  <= reg_wdata[3];
                        pump_enable <= reg_wdata[4];
                    end
                    BAND_MANUAL:    band_manual       <= reg_wdata[4:0];
                    GM_MANUAL:      gm_manual         <= reg_wdata[3:0];
                    GM_MARGIN:      gm_margin         <= reg_wdata[3:0];
                    SEARCH_WINDOWS: {compare_shift, search_shift} <= reg_wdata;
                    LOCK_WINDOW:    lock_shift        <= reg_wdata[3:0];
                    BAND_LIMIT:     band_limit        <= reg_wdata;
                    TRIM_WAIT_LOW:  trim_wait[7:0]    <= reg_wdata;
                    TRIM_WAIT_HIGH: trim_wait[15:8]   <= reg_wdata;
                    HOLD_TIME_LOW:  hold_time[7:0]    <= reg_wdata;
                    HOLD_TIME_HIGH: hold_time[15:8]   <= reg_wdata;
                    default: ;
                endcase
            end
        end
    end

    // --------------------------------------------------------------------------
    // Reads, one cycle after the address
    // --------------------------------------------------------------------------

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            reg_rdata <= 8'h00;
        end else begin
            case (reg_addr)
                CONTROL:        reg_rdata <= {3'b000, pump_enable, vco_enable, bias_enable, manual, 1'b0};
                BAND_MANUAL:    reg_rdata <= {3'b000, band_manual};
                GM_MANUAL:      reg_rdata <= {4'h0, gm_manual};
                GM_MARGIN:      reg_rdata <= {4'h0, gm_margin};
                SEARCH_WINDOWS: reg_rdata <= {compare_shift, search_shift};
                LOCK_WINDOW:    reg_rdata <= {4'h0, lock_shift};
                BAND_LIMIT:     reg_rdata <= band_limit;
                TRIM_WAIT_LOW:  reg_rdata <= trim_wait[7:0];
                TRIM_WAIT_HIGH: reg_rdata <= trim_wait[15:8];
                HOLD_TIME_LOW:  reg_rdata <= hold_time[7:0];
                HOLD_TIME_HIGH: reg_rdata <= hold_time[15:8];
                STATUS:         reg_rdata <= {1'b0, fail_cause, lol, lock, cal_fail, cal_done};
                BAND_USED:      reg_rdata <= {3'b000, band};
                GM_USED:        reg_rdata <= {4'h0, gm};
                BAND_ERROR:     reg_rdata <= band_error;
                STATE:          reg_rdata <= {4'h0, state};
                default:        reg_rdata <= 8'h00;
            endcase
        end
    end

endmodule
