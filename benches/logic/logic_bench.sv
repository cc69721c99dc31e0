// =============================================================================
// logic_bench.sv -- both halves, clocks and user-word checker
// =============================================================================

`timescale 1ns / 1fs

module logic_bench;
    import lenmodo_pkg::*;

    // =========================================================================
    // Clocks
    // =========================================================================

    // transmitting die: one PLL makes its reference and its 1 GHz clock, whose divider
    // gives the TX word clock; tx_pll_clock runs at the word rate
    logic tx_pll_clock = 1'b0;
    logic tx_reference_clock = 1'b0;

    always #2.0 tx_pll_clock = !tx_pll_clock;
    always @(posedge tx_pll_clock) tx_reference_clock <= !tx_reference_clock;

    // receiving die: its own reference, +ppm=N makes it N ppm slow
    logic rx_reference_clock = 1'b0;
    real  rx_reference_half = 4.0;
    real  ppm = 0.0;
    real  rx_reference_start = 1.3;

    initial begin
        if ($value$plusargs("ppm=%f", ppm)) rx_reference_half = 4.0 * (1.0 + ppm * 1.0e-6);
        #(rx_reference_start);
        forever #(rx_reference_half) rx_reference_clock = !rx_reference_clock;
    end

    // a TX die whose clock never starts sends no forwarded clock either
    logic tx_word_clock_enabled = 1'b1;
    logic word_clocks_enabled = 1'b1;
    logic tx_clock_on = 1'b0;

    always @(negedge tx_pll_clock) tx_clock_on <= tx_word_clock_enabled && word_clocks_enabled;

    // forwarded clock at the RX dividers: the TX clock after the flight and the in-phase
    // rx_clock_delay, so the RX word clock's phase follows the code; the flight is taken
    // modulo the word period and the delay stays under 2 ns, so that the batches below
    // are played between two writes of the front
    localparam real FLIGHT_NS = 0.9;
    localparam real CLOCK_STEP_NS = 0.010;

    wire  [CLOCK_BITS-1:0] in_phase_code;
    logic forwarded_pll = 1'b0;
    real  forwarded_delay = FLIGHT_NS;

    always @(in_phase_code)
        forwarded_delay = FLIGHT_NS + CLOCK_STEP_NS * ($isunknown(in_phase_code) ? 0 : in_phase_code);
    always @(tx_pll_clock) forwarded_pll <= #(forwarded_delay) tx_pll_clock;

    logic forwarded_on = 1'b0;
    always @(tx_clock_on) forwarded_on <= #(forwarded_delay) tx_clock_on;

    // word clocks stop while their divider is held in reset
    logic tx_divider_reset, rx_divider_reset;
    logic tx_running = 1'b0, rx_running = 1'b0;

    always @(negedge tx_pll_clock) tx_running <= !tx_divider_reset && tx_clock_on;
    always @(negedge forwarded_pll) rx_running <= !rx_divider_reset && forwarded_on;

    wire tx_word_clock = tx_pll_clock & tx_running;
    wire rx_word_clock = forwarded_pll & rx_running;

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
    wire  [CLOCK_BITS-1:0]         quadrature_code;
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

    // runt on the RX word clock: an in-phase step of more than one code while the RX
    // dividers run; the front moves the receiver's word boundary for each. A step made
    // as the receiving die enters reset is left out, since its dividers restart after.
    integer runt_edges = 0;
    int     in_phase_before = 0;

    always @(in_phase_code) begin
        if (!$isunknown(in_phase_code)) begin
            if (rx_reset_n && rx_running
                    && (int'(in_phase_code) - in_phase_before > 1 || in_phase_before - int'(in_phase_code) > 1)) begin
                runt_edges = runt_edges + 1;
                $display("%0.1f ns: runt, in-phase code %0d to %0d with the RX dividers running, rx_half state %0d step %0d",
                         $realtime, in_phase_before, in_phase_code, receive.state, receive.step);
            end
            in_phase_before = int'(in_phase_code);
        end
    end

    // =========================================================================
    // Batches of word-clock cycles for the analog front
    // =========================================================================

    // the front runs once every BATCH cycles: it reads the serial words of the last batch
    // at the falling edge after it and plays its words to the deserializers in the next,
    // each on the forwarded clock's edge of the same slot
    localparam int BATCH = 8;

    logic [2:0]                  slot = '0;
    logic [2:0]                  rx_slot = '0;
    logic                        batch_clock = 1'b0;
    logic [BATCH*WIRES*8-1:0]    serial_batch = '0;
    logic [BATCH*WIRES*8-1:0]    deserializer_batch = '0;
    logic [BATCH-1:0]            running_batch = '0;

    always @(posedge tx_pll_clock) begin
        serial_batch[slot*WIRES*8 +: WIRES*8] <= serial_words;
        slot                                 <= slot + 3'd1;
    end

    always @(posedge forwarded_pll) begin
        running_batch[rx_slot]  <= rx_running;
        deserializer_words      <= deserializer_batch[rx_slot*WIRES*8 +: WIRES*8];
        rx_slot                 <= rx_slot + 3'd1;
    end

    always @(negedge tx_pll_clock) batch_clock <= slot == 3'd0;

    // every code that the analog front reads, in one word
    wire [SLICERS*TRIM_BITS+2*CLOCK_BITS+WIRES+1+PAIRS*MODAL_BITS-1:0] controls =
        {modal_codes, reference_short, clock_select, quadrature_code, in_phase_code, trim_codes};

    // =========================================================================
    // User words: one 16-bit LFSR for the bus, a different key on each wire
    // =========================================================================

    // the key ties every wire's word to the others, so a wire a word late fails
    function automatic logic [15:0] next_word(input logic [15:0] word);
        return word[0] ? ((word >> 1) ^ 16'hB400) : (word >> 1);
    endfunction

    function automatic logic [15:0] wire_key(input int wire_index);
        return 16'(wire_index * 16'h0777);
    endfunction

    // wires whose word differs from the bus word that follows the previous one
    function automatic int wrong_wires(input logic [WIRES*16-1:0] words, input logic [WIRES*16-1:0] previous);
        logic [15:0] expected = next_word(previous[15:0] ^ wire_key(0));
        int wrong = 0;
        for (int w = 0; w < WIRES; w++)
            if (words[w*16 +: 16] != (expected ^ wire_key(w))) wrong++;
        return wrong;
    endfunction

    logic [15:0] user_state;

    always @(posedge tx_reference_clock or negedge tx_reset_n) begin
        if (!tx_reset_n) user_state <= 16'h1001;
        else             user_state <= next_word(user_state);
    end

    always_comb
        for (int w = 0; w < WIRES; w++) tx_user_words[w*16 +: 16] = user_state ^ wire_key(w);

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
                word_errors     = word_errors + wrong_wires(rx_user_words, previous);
            end
        end
    end

    // self-check of the comparison: a whole bus a word on passes, one wire a word late fails
    function automatic logic [WIRES*16-1:0] bus_words(input logic [15:0] state);
        for (int w = 0; w < WIRES; w++) bus_words[w*16 +: 16] = state ^ wire_key(w);
    endfunction

    initial begin : comparison_check
        logic [15:0] zeroth, first, second;
        logic [WIRES*16-1:0] wire_3_late, wire_0_late_before, wire_0_late;
        zeroth = 16'h1001;
        first  = next_word(zeroth);
        second = next_word(first);
        wire_3_late = bus_words(second);
        wire_3_late[3*16 +: 16] = first ^ wire_key(3);
        wire_0_late_before = bus_words(first);
        wire_0_late_before[15:0] = zeroth ^ wire_key(0);
        wire_0_late = bus_words(second);
        wire_0_late[15:0] = first ^ wire_key(0);
        if (wrong_wires(bus_words(second), bus_words(first)) != 0
                || wrong_wires(wire_3_late, bus_words(first)) != 1
                || wrong_wires(wire_0_late, wire_0_late_before) != WIRES - 1)
            $fatal(1, "user-word comparison passes a wire one word late");
    end

endmodule
