// =============================================================================
// prbs7_checker.sv -- self-synchronising PRBS7 checker of one wire
// =============================================================================

module prbs7_checker #(
    parameter int LOCK_WORDS = 16
) (
    input  logic       clock,
    input  logic       reset,
    input  logic [7:0] bits,           // bit 0 arrived first
    input  logic       enable,         // a PRBS pattern commanded
    output logic [3:0] errors,         // this word's errored bits
    output logic       locked
);

    logic [6:0]  previous;             // last seven bits received, oldest first
    logic [14:0] stream;
    logic [7:0]  wrong;
    logic [3:0]  count;
    logic [7:0]  clean_words;
    logic        seen_one, seen_zero, enabled;

    // each bit against the two it follows from, x[n] ^ x[n - 6] ^ x[n - 7]
    assign stream = {bits, previous};
    assign wrong  = stream[14:7] ^ stream[8:1] ^ stream[7:0];
    assign count  = {3'b0, wrong[0]} + {3'b0, wrong[1]} + {3'b0, wrong[2]} + {3'b0, wrong[3]}
                  + {3'b0, wrong[4]} + {3'b0, wrong[5]} + {3'b0, wrong[6]} + {3'b0, wrong[7]};

    // locked only after clean words that held both ones and zeros, so an all-zero wire never locks
    always_ff @(posedge clock or posedge reset) begin
        if (reset) begin
            previous    <= '0;
            errors      <= '0;
            clean_words <= '0;
            seen_one    <= 1'b0;
            seen_zero   <= 1'b0;
            locked      <= 1'b0;
            enabled     <= 1'b0;
        end else begin
            previous <= bits[7:1];
            enabled  <= enable;
            errors   <= enable ? count : 4'd0;

            // other patterns are not checked and leave the lock as it was; a new PRBS pattern earns it again
            if (!enable) begin
                clean_words <= '0;
                seen_one    <= 1'b0;
                seen_zero   <= 1'b0;
            end else if (!enabled) begin
                clean_words <= '0;
                seen_one    <= 1'b0;
                seen_zero   <= 1'b0;
                locked      <= 1'b0;
            end else if (count != 0) begin
                clean_words <= '0;
                seen_one    <= 1'b0;
                seen_zero   <= 1'b0;
                locked      <= 1'b0;
            end else begin
                if (clean_words != 8'hFF) clean_words <= clean_words + 8'd1;
                seen_one  <= seen_one | (|bits);
                seen_zero <= seen_zero | ~(&bits);
                locked    <= locked | (clean_words >= LOCK_WORDS[7:0] && seen_one && seen_zero);
            end
        end
    end

endmodule
