// =============================================================================
// prbs7_generator.sv -- PRBS7 (x^7 + x^6 + 1), eight bits a cycle
// =============================================================================

module prbs7_generator #(
    parameter logic [6:0] SEED = 7'h7F
) (
    input  logic       clock,
    input  logic       reset,
    output logic [7:0] bits            // bit 0 leaves first
);

    // previous[i] is x[n - 7 + i], the last seven bits sent, oldest first
    logic [6:0] previous;
    logic [7:0] next_bits;

    // x[n] = x[n - 6] ^ x[n - 7]
    assign next_bits[5:0] = previous[6:1] ^ previous[5:0];
    assign next_bits[6]   = next_bits[0] ^ previous[6];
    assign next_bits[7]   = next_bits[1] ^ next_bits[0];

    always_ff @(posedge clock or posedge reset) begin
        if (reset) begin
            previous <= SEED;
            bits     <= '0;
        end else begin
            previous <= next_bits[7:1];
            bits     <= next_bits;
        end
    end

endmodule
