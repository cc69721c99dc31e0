// =============================================================================
// logic_bench.sv -- both halves, clocks and user-word checker
// =============================================================================

`timescale 1ns / 1fs

module logic_bench;
    import lenmodo_pkg::*;

    // =========================================================================
    // Clocks
    // =========================================================================

    // the transmitting die's reference and the forwarded word clock share one PLL
    logic tick = 1'b0;
    logic tx_reference_clock = 1'b0;
    logic rx_reference_clock = 1'b0;
    real  rx_reference_half = 4.0;
    real  ppm = 0.0;
    real  rx_reference_start = 1.3;

    initial begin
        if ($value$plusargs("ppm=%f", ppm)) rx_reference_half = 4.0 * (1.0 + ppm * 1.0e-6);
        #(rx_reference_start);
        forever #(rx_reference_half) rx_reference_clock = !rx_reference_clock;
    end

    always #2.0 tick = !tick;
    always @(posedge tick) tx_reference_clock <= !tx_reference_clock;

    // word clocks stop while their divider is held in reset
    logic tx_divider_reset, rx_divider_reset;
    logic tx_running = 1'b0, rx_running = 1'b0;
    logic word_clocks_enabled = 1'b1;

    always @(negedge tick) begin
        tx_running <= !tx_divider_reset && word_clocks_enabled;
        rx_running <= !rx_divider_reset && word_clocks_enabled;
    end

    wire tx_word_clock = tick & tx_running;
    wire rx_word_clock = tick & rx_running;

    // =========================================================================
    // Halves
    // =========================================================================

    logic        tx_reset_n = 1'b0, rx_reset_n = 1'b0;
    logic        request, ready, acknowledge;
    logic [1:0]  data;

    logic [5:0]  register_address = '0;
    logic        register_write = 1'b0;
    logic [31:0] register_write_data = '0;
    wire  [31:0] register_read_data;

    logic [WIRES*WORD_BITS-1:0]    tx_user_words;
    wire  [WIRES*LANE_BITS-1:0]    serial_words;
    logic [WIRES*LANE_BITS-1:0]    deserializer_words = '0;
    wire  [PAIRS*MODAL_BITS-1:0]   modal_codes;
    wire  [WIRES*3-1:0]            patterns;
    wire  [SLICERS*TRIM_BITS-1:0]  trim_codes;
    wire  [CLOCK_BITS-1:0]         in_phase_code, quadrature_code;
    wire  [WIRES-1:0]              clock_select;
    wire                           reference_short, underflow;
    wire  [WIRES*WORD_BITS-1:0]    rx_user_words;
    wire                           user_valid, user_clock, link_ready;

    tx_half transmit (
        .reference_clock(tx_reference_clock), .reset_n(tx_reset_n),
        .sideband_request(request), .sideband_data(data),
        .sideband_ready(ready), .sideband_acknowledge(acknowledge),
        .divider_reset(tx_divider_reset), .word_clock(tx_word_clock),
        .user_words(tx_user_words), .serial_words(serial_words), .modal_codes(modal_codes),
        .patterns(patterns), .underflow(underflow));

    rx_half receive (
        .reference_clock(rx_reference_clock), .reset_n(rx_reset_n),
        .sideband_request(request), .sideband_data(data),
        .sideband_ready(ready), .sideband_acknowledge(acknowledge),
        .register_address(register_address), .register_write(register_write),
        .register_write_data(register_write_data), .register_read_data(register_read_data),
        .divider_reset(rx_divider_reset), .word_clock(rx_word_clock),
        .deserializer_words(deserializer_words),
        .trim_codes(trim_codes), .in_phase_code(in_phase_code), .quadrature_code(quadrature_code),
        .clock_select(clock_select), .reference_short(reference_short),
        .user_words(rx_user_words), .user_valid(user_valid), .user_clock(user_clock),
        .link_ready(link_ready));

    // =========================================================================
    // Batches of word-clock cycles for the analog front
    // =========================================================================

    // the front runs once every BATCH cycles: it reads the serial words of the last batch
    // at the falling edge after it and plays its words to the deserializers in the next
    localparam int BATCH = 8;

    logic [2:0]                  slot = '0;
    logic                        batch_clock = 1'b0;
    logic [BATCH*WIRES*8-1:0]    serial_batch = '0;
    logic [BATCH*WIRES*8-1:0]    deserializer_batch = '0;
    logic [BATCH-1:0]            running_batch = '0;

    always @(posedge tick) begin
        serial_batch[slot*WIRES*8 +: WIRES*8] <= serial_words;
        running_batch[slot]                  <= rx_running;
        deserializer_words                   <= deserializer_batch[slot*WIRES*8 +: WIRES*8];
        slot                                 <= slot + 3'd1;
    end

    always @(negedge tick) batch_clock <= slot == 3'd0;

    // every code that the analog front reads, in one word
    wire [SLICERS*TRIM_BITS+2*CLOCK_BITS+WIRES+1+PAIRS*MODAL_BITS-1:0] controls =
        {modal_codes, reference_short, clock_select, quadrature_code, in_phase_code, trim_codes};

    // =========================================================================
    // User words: a 16-bit LFSR on each wire, checked word by word
    // =========================================================================

    function automatic logic [15:0] next_word(input logic [15:0] word);
        return word[0] ? ((word >> 1) ^ 16'hB400) : (word >> 1);
    endfunction

    always @(posedge tx_reference_clock or negedge tx_reset_n) begin
        if (!tx_reset_n) begin
            for (int w = 0; w < WIRES; w++) tx_user_words[w*16 +: 16] <= 16'h1000 + 16'(w * 16'h0777) + 16'd1;
        end else begin
            for (int w = 0; w < WIRES; w++) tx_user_words[w*16 +: 16] <= next_word(tx_user_words[w*16 +: 16]);
        end
    end

    logic        compare = 1'b0;
    logic [WIRES*16-1:0] previous = '0;
    logic        have_previous = 1'b0;
    integer      words_compared = 0;
    integer      word_errors = 0;

    always @(posedge rx_word_clock) begin
        if (!compare) begin
            have_previous <= 1'b0;
        end else if (user_valid) begin
            have_previous <= 1'b1;
            previous      <= rx_user_words;
            if (have_previous) begin
                words_compared <= words_compared + WIRES;
                for (int w = 0; w < WIRES; w++)
                    if (rx_user_words[w*16 +: 16] != next_word(previous[w*16 +: 16]))
                        word_errors = word_errors + 1;
            end
        end
    end

endmodule
