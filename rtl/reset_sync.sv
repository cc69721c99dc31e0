// =============================================================================
// reset_sync.sv -- reset asserted at once, released on the clock
// =============================================================================

module reset_sync (
    input  logic clock,
    input  logic reset_in,
    output logic reset_out
);

    logic [1:0] stages;

    // asserted without the clock, which may be stopped
    always_ff @(posedge clock or posedge reset_in) begin
        if (reset_in) stages <= 2'b11;
        else          stages <= {stages[0], 1'b0};
    end

    assign reset_out = stages[1];

endmodule
