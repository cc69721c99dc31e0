// =============================================================================
// rx_meter.sv -- slicer ones and PRBS7 errors in the word-clock domain
// =============================================================================

module rx_meter
    import lenmodo_pkg::*;
(
    input  logic                          clock,
    input  logic                          reset,
    input  logic [WIRES*LANE_BITS-1:0]    lane_words,
    input  logic                          start,
    input  logic                          clear,          // error counters, with start
    input  logic                          checking,       // a PRBS pattern commanded
    input  logic [7:0]                    window,         // word cycles
    output logic                          finished,
    output logic [SLICERS*10-1:0]         ones,           // slicer 2w takes even bits of wire w
    output logic [WIRES*16-1:0]           errors,         // saturating
    output logic [WIRES-1:0]              locked
);

    logic [7:0] remaining;
    logic       counting;

    always_ff @(posedge clock or posedge reset) begin
        if (reset) begin
            remaining <= '0;
            counting  <= 1'b0;
            finished  <= 1'b0;
        end else begin
            finished <= 1'b0;
            if (start) begin
                remaining <= window;
                counting  <= window != 0;
                finished  <= window == 0;
            end else if (counting) begin
                remaining <= remaining - 8'd1;
                if (remaining == 8'd1) begin
                    counting <= 1'b0;
                    finished <= 1'b1;
                end
            end
        end
    end

    for (genvar w = 0; w < WIRES; w++) begin : wires
        logic [7:0]  bits;
        logic [3:0]  word_errors;
        logic [16:0] total;

        assign bits  = lane_words[w*LANE_BITS +: LANE_BITS];
        assign total = {1'b0, errors[w*16 +: 16]} + {13'b0, word_errors};

        prbs7_checker #(.LOCK_WORDS(LOCK_WORDS)) check (
            .clock(clock), .reset(reset), .bits(bits), .enable(checking), .errors(word_errors),
            .locked(locked[w]));

        always_ff @(posedge clock or posedge reset) begin
            if (reset) begin
                errors[w*16 +: 16]     <= '0;
                ones[2*w*10 +: 20]     <= '0;
            end else begin
                if (start && clear) errors[w*16 +: 16] <= '0;
                else                errors[w*16 +: 16] <= total[16] ? 16'hFFFF : total[15:0];

                if (start) begin
                    ones[2*w*10 +: 20] <= '0;
                end else if (counting) begin
                    ones[2*w*10 +: 10]      <= ones[2*w*10 +: 10]
                        + {9'b0, bits[0]} + {9'b0, bits[2]} + {9'b0, bits[4]} + {9'b0, bits[6]};
                    ones[(2*w+1)*10 +: 10]  <= ones[(2*w+1)*10 +: 10]
                        + {9'b0, bits[1]} + {9'b0, bits[3]} + {9'b0, bits[5]} + {9'b0, bits[7]};
                end
            end
        end
    end

endmodule
