// ==============================================================================
// aldra_fb_count.sv     Gray-coded count of divider edges, fb domain
// ==============================================================================

module aldra_fb_count #(
    parameter int BITS = 14
) (
    input  logic            fb,
    input  logic            rst_n,
    output logic [BITS-1:0] gray
);

    logic [BITS-1:0] count;
    logic [BITS-1:0] next;

    assign next = count + 1'b1;

    // The Gray code is registered, so the reference domain sees one bit move
    // per fb edge and never a decoding glitch.
    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) begin
            count <= '0;
            gray  <= '0;
        end else begin
            count <= next;
            gray  <= next ^ (next >> 1);
        end
    end

endmodule
