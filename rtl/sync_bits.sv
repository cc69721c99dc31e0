// =============================================================================
// sync_bits.sv -- two-flop synchroniser of independent level bits
// =============================================================================

module sync_bits #(
    parameter int WIDTH = 1
) (
    input  logic             clock,
    input  logic             reset,
    input  logic [WIDTH-1:0] d,
    output logic [WIDTH-1:0] q
);

    logic [WIDTH-1:0] first;

    always_ff @(posedge clock or posedge reset) begin
        if (reset) begin
            first <= '0;
            q     <= '0;
        end else begin
            first <= d;
            q     <= first;
        end
    end

endmodule
