// =============================================================================
// tx_gearbox.sv -- user words from the reference clock to the word clock
// =============================================================================

module tx_gearbox
    import lenmodo_pkg::*;
(
    input  logic                           reference_clock,
    input  logic                           reference_reset,
    input  logic [WIRES*WORD_BITS-1:0]     user_words,

    input  logic                           word_clock,
    input  logic                           word_reset,
    output logic [WIRES*LANE_BITS-1:0]     lane_words,     // low byte of each user word first
    output logic                           low_byte,       // lane_words hold low bytes
    output logic                           underflow
);

    localparam int DEPTH = 8;
    localparam int START = 3;     // entries held before the first read

    logic [WIRES*WORD_BITS-1:0] entries [0:DEPTH-1];
    logic [3:0] write_pointer, read_pointer;
    logic [3:0] write_gray, read_gray;
    logic [3:0] write_gray_seen, read_gray_seen;
    logic [3:0] write_seen, read_seen;

    function automatic logic [3:0] to_gray(input logic [3:0] binary);
        return binary ^ (binary >> 1);
    endfunction

    function automatic logic [3:0] from_gray(input logic [3:0] gray);
        logic [3:0] binary;
        binary[3] = gray[3];
        for (int k = 2; k >= 0; k--) binary[k] = binary[k + 1] ^ gray[k];
        return binary;
    endfunction

    // write side, one word a reference cycle
    sync_bits #(.WIDTH(4)) read_sync (
        .clock(reference_clock), .reset(reference_reset), .d(read_gray), .q(read_gray_seen));
    assign read_seen = from_gray(read_gray_seen);

    always_ff @(posedge reference_clock or posedge reference_reset) begin
        if (reference_reset) begin
            write_pointer <= '0;
            write_gray    <= '0;
        end else if (write_pointer - read_seen < DEPTH[3:0]) begin
            write_pointer <= write_pointer + 4'd1;
            write_gray    <= to_gray(write_pointer + 4'd1);
        end
    end

    always_ff @(posedge reference_clock) begin
        if (!reference_reset && write_pointer - read_seen < DEPTH[3:0])
            entries[write_pointer[2:0]] <= user_words;
    end

    // read side, one word every other word-clock cycle
    sync_bits #(.WIDTH(4)) write_sync (
        .clock(word_clock), .reset(word_reset), .d(write_gray), .q(write_gray_seen));
    assign write_seen = from_gray(write_gray_seen);

    logic                       started, high_half;
    logic [WIRES*WORD_BITS-1:0] current;

    always_ff @(posedge word_clock or posedge word_reset) begin
        if (word_reset) begin
            read_pointer <= '0;
            read_gray    <= '0;
            started      <= 1'b0;
            high_half    <= 1'b0;
            current      <= '0;
            lane_words   <= '0;
            low_byte     <= 1'b0;
            underflow    <= 1'b0;
        end else begin
            if (!started) begin
                started <= write_seen - read_pointer >= START[3:0];
            end else begin
                high_half <= !high_half;
                low_byte  <= !high_half;
                if (!high_half) begin
                    if (write_seen != read_pointer) begin
                        current      <= entries[read_pointer[2:0]];
                        read_pointer <= read_pointer + 4'd1;
                        read_gray    <= to_gray(read_pointer + 4'd1);
                        for (int w = 0; w < WIRES; w++)
                            lane_words[w*LANE_BITS +: LANE_BITS] <= entries[read_pointer[2:0]][w*WORD_BITS +: LANE_BITS];
                    end else begin
                        underflow <= 1'b1;
                        current   <= '0;
                        lane_words <= '0;
                    end
                end else begin
                    for (int w = 0; w < WIRES; w++)
                        lane_words[w*LANE_BITS +: LANE_BITS] <= current[w*WORD_BITS + LANE_BITS +: LANE_BITS];
                end
            end
        end
    end

endmodule
