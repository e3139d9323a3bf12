// ==============================================================================
// aldra_sync.sv         Two-stage synchroniser for a level input
// ==============================================================================

module aldra_sync (
    input  logic clk,
    input  logic reset_n,
    input  logic in,
    output logic out
);

    logic meta;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            meta <= 1'b0;
            out  <= 1'b0;
        end else begin
            meta <= in;
            out  <= meta;
        end
    end

endmodule
