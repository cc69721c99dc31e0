// =============================================================================
// reset_test.sv -- both halves from reset with their word clocks stopped
// =============================================================================

`timescale 1ns / 1ps

module reset_test;
    import lenmodo_pkg::*;

    localparam int RESET_NS   = 400;
    localparam int STOPPED_NS = 2000;     // word clocks still stopped after the release
    localparam int CHECKED_NS = 20000;

    logic tx_reference_clock = 1'b0, rx_reference_clock = 1'b0, word_tick = 1'b0;
    logic word_clocks_running = 1'b0;
    logic tx_reset_n = 1'b0, rx_reset_n = 1'b0;

    always #4.0 tx_reference_clock = !tx_reference_clock;
    initial begin
        #1.7;
        forever #4.0008 rx_reference_clock = !rx_reference_clock;
    end
    always #2.0 word_tick = !word_tick;

    wire tx_divider_reset, rx_divider_reset;
    wire tx_word_clock = word_tick & word_clocks_running & !tx_divider_reset;
    wire rx_word_clock = word_tick & word_clocks_running & !rx_divider_reset;

    wire                          request, ready, acknowledge;
    wire [1:0]                    data;
    wire [WIRES*LANE_BITS-1:0]    serial_words;
    wire [PAIRS*MODAL_BITS-1:0]   modal_codes;
    wire [WIRES*3-1:0]            patterns;
    wire                          underflow;
    wire [31:0]                   register_read_data;
    wire [SLICERS*TRIM_BITS-1:0]  trim_codes;
    wire [CLOCK_BITS-1:0]         in_phase_code, quadrature_code;
    wire [WIRES-1:0]              clock_select;
    wire                          reference_short, user_valid, user_clock, link_ready;
    wire [WIRES*WORD_BITS-1:0]    user_words;

    tx_half transmit (
        .reference_clock(tx_reference_clock), .reset_n(tx_reset_n),
        .sideband_request(request), .sideband_data(data),
        .sideband_ready(ready), .sideband_acknowledge(acknowledge),
        .divider_reset(tx_divider_reset), .word_clock(tx_word_clock),
        .user_words({WIRES{16'hA5C3}}), .serial_words(serial_words), .modal_codes(modal_codes),
        .patterns(patterns), .underflow(underflow));

    rx_half receive (
        .reference_clock(rx_reference_clock), .reset_n(rx_reset_n),
        .sideband_request(request), .sideband_data(data),
        .sideband_ready(ready), .sideband_acknowledge(acknowledge),
        .register_address(6'h01), .register_write(1'b0), .register_write_data(32'h0),
        .register_read_data(register_read_data),
        .divider_reset(rx_divider_reset), .word_clock(rx_word_clock),
        .deserializer_words({WIRES{8'h5A}}),
        .trim_codes(trim_codes), .in_phase_code(in_phase_code), .quadrature_code(quadrature_code),
        .clock_select(clock_select), .reference_short(reference_short),
        .user_words(user_words), .user_valid(user_valid), .user_clock(user_clock),
        .link_ready(link_ready));

    // =========================================================================
    // Every output of both halves, checked on each reference cycle
    // =========================================================================

    localparam int OUTPUTS = 20;
    logic [OUTPUTS-1:0] unknown = '0;
    string names [0:OUTPUTS-1] = '{
        "tx sideband_ready", "tx sideband_acknowledge", "tx divider_reset", "tx serial_words",
        "tx modal_codes", "tx patterns", "tx underflow", "rx sideband_request", "rx sideband_data",
        "rx register_read_data", "rx divider_reset", "rx trim_codes", "rx in_phase_code",
        "rx quadrature_code", "rx clock_select", "rx reference_short", "rx user_words",
        "rx user_valid", "rx user_clock", "rx link_ready"};

    logic checking = 1'b0;

    always @(posedge tx_reference_clock) if (checking) begin
        unknown[0]  <= unknown[0]  | $isunknown(ready);
        unknown[1]  <= unknown[1]  | $isunknown(acknowledge);
        unknown[2]  <= unknown[2]  | $isunknown(tx_divider_reset);
        unknown[3]  <= unknown[3]  | $isunknown(serial_words);
        unknown[4]  <= unknown[4]  | $isunknown(modal_codes);
        unknown[5]  <= unknown[5]  | $isunknown(patterns);
        unknown[6]  <= unknown[6]  | $isunknown(underflow);
        unknown[7]  <= unknown[7]  | $isunknown(request);
        unknown[8]  <= unknown[8]  | $isunknown(data);
        unknown[9]  <= unknown[9]  | $isunknown(register_read_data);
        unknown[10] <= unknown[10] | $isunknown(rx_divider_reset);
        unknown[11] <= unknown[11] | $isunknown(trim_codes);
        unknown[12] <= unknown[12] | $isunknown(in_phase_code);
        unknown[13] <= unknown[13] | $isunknown(quadrature_code);
        unknown[14] <= unknown[14] | $isunknown(clock_select);
        unknown[15] <= unknown[15] | $isunknown(reference_short);
        unknown[16] <= unknown[16] | $isunknown(user_words);
        unknown[17] <= unknown[17] | $isunknown(user_valid);
        unknown[18] <= unknown[18] | $isunknown(user_clock);
        unknown[19] <= unknown[19] | $isunknown(link_ready);
    end

    initial begin
        #(RESET_NS);
        tx_reset_n = 1'b1;
        rx_reset_n = 1'b1;
        checking   = 1'b1;
        #(STOPPED_NS);
        word_clocks_running = 1'b1;
        #(CHECKED_NS);
        checking = 1'b0;
        #10;
        for (int k = 0; k < OUTPUTS; k++)
            $display("output %0s: %0s", names[k], unknown[k] ? "unknown after reset" : "known");
        $display("checked_outputs = %0d", OUTPUTS);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
