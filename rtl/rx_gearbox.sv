// =============================================================================
// rx_gearbox.sv -- user words at 125 MHz, bit slip and marker alignment
// =============================================================================

module rx_gearbox
    import lenmodo_pkg::*;
(
    input  logic                          clock,
    input  logic                          reset,
    input  logic [WIRES*LANE_BITS-1:0]    lane_words,     // bit 0 arrived first
    input  logic                          align,
    output logic [WIRES-1:0]              aligned,
    output logic [WIRES*WORD_BITS-1:0]    user_words,
    output logic                          user_valid,
    output logic                          user_clock
);

    always_ff @(posedge clock or posedge reset) begin
        if (reset) begin
            user_clock <= 1'b0;
            user_valid <= 1'b0;
        end else begin
            user_clock <= !user_clock;
            user_valid <= !user_clock;
        end
    end

    for (genvar w = 0; w < WIRES; w++) begin : wires
        logic [31:0] window;           // newest word on top, so window[slip +: 16] is in sending order
        logic [3:0]  slip;
        logic [3:0]  match_count;
        logic [2:0]  hold;
        logic [15:0] word;

        assign word = user_words[w*WORD_BITS +: WORD_BITS];

        always_ff @(posedge clock or posedge reset) begin
            if (reset) begin
                window      <= '0;
                slip        <= '0;
                match_count <= '0;
                hold        <= '0;
                aligned[w]  <= 1'b0;
                user_words[w*WORD_BITS +: WORD_BITS] <= '0;
            end else begin
                window <= {lane_words[w*LANE_BITS +: LANE_BITS], window[31:8]};
                if (!user_clock) user_words[w*WORD_BITS +: WORD_BITS] <= window[slip +: 16];

                // one slip at a time, each followed by a few words for the new one to show
                if (user_valid) begin
                    if (!align) begin
                        aligned[w]  <= 1'b0;
                        match_count <= '0;
                        hold        <= '0;
                    end else if (!aligned[w]) begin
                        if (hold != 0) begin
                            hold <= hold - 3'd1;
                        end else if (word == MARKER) begin
                            match_count <= match_count + 4'd1;
                            if (match_count == ALIGN_MATCHES[3:0] - 4'd1) aligned[w] <= 1'b1;
                        end else begin
                            match_count <= '0;
                            slip        <= slip + 4'd1;
                            hold        <= ALIGN_HOLD[2:0];
                        end
                    end
                end
            end
        end
    end

endmodule
