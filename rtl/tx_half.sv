// =============================================================================
// tx_half.sv -- transmit half of the sequencer, patterns and gearbox
// =============================================================================

module tx_half
    import lenmodo_pkg::*;
(
    input  logic                          reference_clock,
    input  logic                          reset_n,

    input  logic                          sideband_request,
    input  logic [1:0]                    sideband_data,
    output logic                          sideband_ready,
    output logic                          sideband_acknowledge,

    output logic                          divider_reset,
    input  logic                          word_clock,

    input  logic [WIRES*WORD_BITS-1:0]    user_words,
    output logic [WIRES*LANE_BITS-1:0]    serial_words,
    output logic [PAIRS*MODAL_BITS-1:0]   modal_codes,
    output logic [WIRES*3-1:0]            patterns,
    output logic                          underflow
);

    logic reference_reset;
    logic word_reset;

    reset_sync reference_reset_sync (
        .clock(reference_clock), .reset_in(!reset_n), .reset_out(reference_reset));

    // =========================================================================
    // Sideband
    // =========================================================================

    logic       request_seen;
    logic [1:0] data_seen;
    logic [4:0] break_count;
    logic [1:0] symbol_count;
    logic [5:0] received;
    logic [7:0] command;
    logic       execute, executed, broken;
    logic [9:0] link_wait;
    logic       request_before;

    localparam logic [1:0] WAIT_REQUEST = 2'd0, EXECUTING = 2'd1, ACKNOWLEDGED = 2'd2, DROPPED = 2'd3;
    logic [1:0] link;

    sync_bits #(.WIDTH(3)) sideband_sync (
        .clock(reference_clock), .reset(reference_reset),
        .d({sideband_request, sideband_data}), .q({request_seen, data_seen}));

    always_ff @(posedge reference_clock or posedge reference_reset) begin
        if (reference_reset) sideband_ready <= 1'b0;
        else                 sideband_ready <= 1'b1;
    end

    always_ff @(posedge reference_clock or posedge reference_reset) begin
        if (reference_reset) begin
            link                 <= WAIT_REQUEST;
            sideband_acknowledge <= 1'b0;
            break_count          <= '0;
            symbol_count         <= '0;
            received             <= '0;
            command              <= '0;
            execute              <= 1'b0;
            broken               <= 1'b0;
            link_wait            <= '0;
            request_before       <= 1'b0;
        end else begin
            execute   <= 1'b0;
            broken    <= 1'b0;
            link_wait <= (link == WAIT_REQUEST && symbol_count == 0) || link == DROPPED || request_seen != request_before
                         ? 10'd0 : link_wait + 10'd1;
            request_before <= request_seen;

            // a break restarts the symbol count and drops whatever was under way
            if (!request_seen && data_seen == 2'b11) begin
                if (break_count != 5'd31) break_count <= break_count + 5'd1;
                if (break_count == BREAK_SEEN[4:0] - 5'd1) begin
                    symbol_count <= '0;
                    received     <= '0;
                    broken       <= 1'b1;
                end
            end else begin
                break_count <= '0;
            end

            if (broken) begin
                sideband_acknowledge <= 1'b0;
                link                 <= WAIT_REQUEST;
            end else if (link_wait == TRANSMIT_TIMEOUT[9:0] - 10'd1) begin
                // a request still high after a time-out is not taken as the next symbol
                sideband_acknowledge <= 1'b0;
                symbol_count         <= '0;
                received             <= '0;
                link                 <= DROPPED;
            end else case (link)
                WAIT_REQUEST: if (request_seen) begin
                    if (symbol_count == SYMBOLS[1:0] - 2'd1) begin
                        command      <= {received, data_seen};
                        symbol_count <= '0;
                        received     <= '0;
                        execute      <= 1'b1;
                        link         <= EXECUTING;
                    end else begin
                        received             <= {received[3:0], data_seen};
                        symbol_count         <= symbol_count + 2'd1;
                        sideband_acknowledge <= 1'b1;
                        link                 <= ACKNOWLEDGED;
                    end
                end
                EXECUTING: if (executed) begin
                    sideband_acknowledge <= 1'b1;
                    link                 <= ACKNOWLEDGED;
                end
                ACKNOWLEDGED: if (!request_seen) begin
                    sideband_acknowledge <= 1'b0;
                    link                 <= WAIT_REQUEST;
                end
                default: if (!request_seen) link <= WAIT_REQUEST;
            endcase
        end
    end

    // =========================================================================
    // Commands
    // =========================================================================

    localparam logic [2:0] IDLE = 3'd0, CROSS = 3'd1, HOLD_RESET = 3'd2, RESTART = 3'd3, DONE = 3'd4;

    logic [2:0]            action;
    logic [7:0]            count;
    logic [9:0]            action_wait;
    logic                  cross_cancel;
    logic [1:0]            selected;
    logic [2:0]            pattern_of [0:WIRES-1];
    logic [MODAL_BITS-1:0] modal_of [0:PAIRS-1];
    logic                  cross_send, cross_done, cross_busy;

    wire [2:0] opcode   = command[7:5];
    wire [4:0] argument = command[4:0];

    function automatic logic reaches(input logic [1:0] pairs, input int pair);
        if (pairs == PAIRS_0_2) return pair % 2 == 0;
        if (pairs == PAIRS_1_3) return pair % 2 == 1;
        return 1'b1;
    endfunction

    always_ff @(posedge reference_clock or posedge reference_reset) begin
        if (reference_reset) begin
            action        <= IDLE;
            count         <= '0;
            selected      <= '0;
            executed      <= 1'b0;
            cross_send    <= 1'b0;
            cross_cancel  <= 1'b0;
            action_wait   <= '0;
            divider_reset <= 1'b1;
            for (int w = 0; w < WIRES; w++) pattern_of[w] <= PATTERN_LOW;
            for (int p = 0; p < PAIRS; p++) modal_of[p] <= '0;
        end else begin
            executed     <= 1'b0;
            cross_send   <= 1'b0;
            cross_cancel <= 1'b0;
            action_wait  <= (action == IDLE) ? 10'd0 : action_wait + 10'd1;
            if (action == IDLE) divider_reset <= 1'b0;

            // a word clock that never runs leaves the crossing busy: give up, unacknowledged
            if (broken || (action != IDLE && action_wait == TRANSMIT_TIMEOUT[9:0] - 10'd1)) begin
                cross_cancel <= 1'b1;
                action       <= IDLE;
            end else case (action)
                IDLE: if (execute) begin
                    action <= DONE;
                    case (opcode)
                        COMMAND_PATTERN_ALL: begin
                            for (int w = 0; w < WIRES; w++) pattern_of[w] <= argument[2:0];
                            action <= CROSS;
                        end
                        COMMAND_PATTERN_EVEN, COMMAND_PATTERN_ODD: begin
                            for (int w = 0; w < WIRES; w++)
                                if ((w % 2 == 1) == (opcode == COMMAND_PATTERN_ODD) && reaches(argument[4:3], w / 2))
                                    pattern_of[w] <= argument[2:0];
                            action <= CROSS;
                        end
                        COMMAND_MODAL_ALL:
                            for (int p = 0; p < PAIRS; p++) modal_of[p] <= argument;
                        COMMAND_SELECT_PAIR:
                            selected <= argument[1:0];
                        COMMAND_MODAL_PAIR:
                            modal_of[selected] <= argument;
                        COMMAND_DIVIDERS: begin
                            divider_reset <= 1'b1;
                            count         <= '0;
                            action        <= HOLD_RESET;
                        end
                        default: ;
                    endcase
                end

                CROSS: if (!cross_busy && !cross_send) begin
                    cross_send <= 1'b1;
                    action     <= DONE;
                end

                HOLD_RESET: begin
                    count <= count + 8'd1;
                    if (count == DIVIDER_CYCLES[7:0] - 8'd1) begin
                        divider_reset <= 1'b0;
                        count         <= '0;
                        action        <= RESTART;
                    end
                end

                RESTART: begin
                    count <= count + 8'd1;
                    if (count == RESTART_CYCLES[7:0] - 8'd1) action <= CROSS;
                end

                default: if (!cross_busy && !cross_send) begin
                    executed <= 1'b1;
                    action   <= IDLE;
                end
            endcase
        end
    end

    // the divider reset also holds while this half is in reset
    always_comb begin
        for (int p = 0; p < PAIRS; p++) modal_codes[p*MODAL_BITS +: MODAL_BITS] = modal_of[p];
        for (int w = 0; w < WIRES; w++) patterns[w*3 +: 3] = pattern_of[w];
    end

    // =========================================================================
    // Word-clock domain
    // =========================================================================

    logic [WIRES*3-1:0]         patterns_word;
    logic                       patterns_valid;
    logic [WIRES*3-1:0]         patterns_crossed;
    logic [WIRES*LANE_BITS-1:0] lane_words;
    logic                       low_byte;
    logic [7:0]                 prbs [0:WIRES-1];

    reset_sync word_reset_sync (
        .clock(word_clock), .reset_in(reference_reset | divider_reset), .reset_out(word_reset));

    bus_crossing #(.WIDTH(WIRES*3)) pattern_crossing (
        .source_clock(reference_clock), .source_reset(reference_reset),
        .send(cross_send), .cancel(cross_cancel), .source_data(patterns), .busy(cross_busy),
        .done(cross_done),
        .destination_clock(word_clock), .destination_reset(word_reset),
        .destination_data(patterns_crossed), .valid(patterns_valid));

    tx_gearbox gearbox (
        .reference_clock(reference_clock), .reference_reset(reference_reset | divider_reset),
        .user_words(user_words),
        .word_clock(word_clock), .word_reset(word_reset),
        .lane_words(lane_words), .low_byte(low_byte), .underflow(underflow));

    // a different start on every wire, so a pair sees all four states
    localparam logic [WIRES*7-1:0] SEEDS = {7'h26, 7'h59, 7'h0D, 7'h62, 7'h4E, 7'h35, 7'h1B, 7'h7F};

    for (genvar w = 0; w < WIRES; w++) begin : wire_prbs
        prbs7_generator #(.SEED(SEEDS[w*7 +: 7])) generator (
            .clock(word_clock), .reset(word_reset), .bits(prbs[w]));
    end

    always_ff @(posedge word_clock or posedge word_reset) begin
        if (word_reset)          patterns_word <= {WIRES{PATTERN_LOW}};
        else if (patterns_valid) patterns_word <= patterns_crossed;
    end

    for (genvar w = 0; w < WIRES; w++) begin : wire_output
        always_ff @(posedge word_clock or posedge word_reset) begin
            if (word_reset) begin
                serial_words[w*LANE_BITS +: LANE_BITS] <= '0;
            end else begin
                case (patterns_word[w*3 +: 3])
                    PATTERN_USER:   serial_words[w*LANE_BITS +: LANE_BITS] <= lane_words[w*LANE_BITS +: LANE_BITS];
                    PATTERN_HIGH:   serial_words[w*LANE_BITS +: LANE_BITS] <= 8'hFF;
                    PATTERN_TOGGLE: serial_words[w*LANE_BITS +: LANE_BITS] <= 8'h55;
                    PATTERN_PRBS:   serial_words[w*LANE_BITS +: LANE_BITS] <= prbs[w];
                    PATTERN_MARKER: serial_words[w*LANE_BITS +: LANE_BITS] <= low_byte ? MARKER[7:0] : MARKER[15:8];
                    default:        serial_words[w*LANE_BITS +: LANE_BITS] <= 8'h00;
                endcase
            end
        end
    end

endmodule
