// =============================================================================
// rx_half.sv -- receive half of the sequencer, registers and word path
// =============================================================================

module rx_half
    import lenmodo_pkg::*;
(
    input  logic                          reference_clock,
    input  logic                          reset_n,

    output logic                          sideband_request,
    output logic [1:0]                    sideband_data,
    input  logic                          sideband_ready,
    input  logic                          sideband_acknowledge,

    input  logic [5:0]                    register_address,
    input  logic                          register_write,
    input  logic [31:0]                   register_write_data,
    output logic [31:0]                   register_read_data,

    output logic                          divider_reset,
    input  logic                          word_clock,
    input  logic [WIRES*LANE_BITS-1:0]    deserializer_words,

    output logic [SLICERS*TRIM_BITS-1:0]  trim_codes,
    output logic [CLOCK_BITS-1:0]         in_phase_code,
    output logic [CLOCK_BITS-1:0]         quadrature_code,
    output logic [WIRES-1:0]              clock_select,       // 1: quadrature clock
    output logic                          reference_short,

    output logic [WIRES*WORD_BITS-1:0]    user_words,
    output logic                          user_valid,
    output logic                          user_clock,
    output logic                          link_ready
);

    logic reference_reset, word_reset;

    reset_sync reference_reset_sync (
        .clock(reference_clock), .reset_in(!reset_n), .reset_out(reference_reset));

    // =========================================================================
    // Word-clock domain
    // =========================================================================

    logic                    meter_start, meter_clear, meter_finished;
    logic [7:0]              meter_window;
    logic [SLICERS*10-1:0]   meter_ones;
    logic [WIRES*16-1:0]     meter_errors;
    logic [WIRES-1:0]        locked_word, aligned_word;
    logic                    align, align_word;
    logic                    checking, checking_word;

    reset_sync word_reset_sync (
        .clock(word_clock), .reset_in(reference_reset | divider_reset), .reset_out(word_reset));

    rx_meter meter (
        .clock(word_clock), .reset(word_reset), .lane_words(deserializer_words),
        .start(meter_start), .clear(meter_clear), .checking(checking_word), .window(meter_window),
        .finished(meter_finished), .ones(meter_ones), .errors(meter_errors), .locked(locked_word));

    rx_gearbox gearbox (
        .clock(word_clock), .reset(word_reset), .lane_words(deserializer_words),
        .align(align_word), .aligned(aligned_word),
        .user_words(user_words), .user_valid(user_valid), .user_clock(user_clock));

    sync_bits #(.WIDTH(2)) align_sync (
        .clock(word_clock), .reset(word_reset), .d({align, checking}), .q({align_word, checking_word}));

    // =========================================================================
    // Crossings to the reference clock
    // =========================================================================

    logic                          request_send, request_busy, request_done;
    logic [8:0]                    request_data;
    logic                          result_valid, result_busy, result_done;
    logic [SLICERS*10+WIRES*16-1:0] result_data;
    logic [WIRES-1:0]              locked, aligned;
    logic                          ready_seen, acknowledge_seen;

    bus_crossing #(.WIDTH(9)) request_crossing (
        .source_clock(reference_clock), .source_reset(reference_reset),
        .send(request_send), .cancel(1'b0), .source_data(request_data), .busy(request_busy),
        .done(request_done),
        .destination_clock(word_clock), .destination_reset(word_reset),
        .destination_data({meter_clear, meter_window}), .valid(meter_start));

    bus_crossing #(.WIDTH(SLICERS*10+WIRES*16)) result_crossing (
        .source_clock(word_clock), .source_reset(word_reset),
        .send(meter_finished), .cancel(1'b0), .source_data({meter_ones, meter_errors}), .busy(result_busy),
        .done(result_done),
        .destination_clock(reference_clock), .destination_reset(reference_reset),
        .destination_data(result_data), .valid(result_valid));

    sync_bits #(.WIDTH(2*WIRES+2)) status_sync (
        .clock(reference_clock), .reset(reference_reset),
        .d({locked_word, aligned_word, sideband_ready, sideband_acknowledge}),
        .q({locked, aligned, ready_seen, acknowledge_seen}));

    function automatic logic [9:0] ones_of(input int slicer);
        return result_data[WIRES*16 + slicer*10 +: 10];
    endfunction

    function automatic logic [15:0] errors_of(input int index);
        return result_data[index*16 +: 16];
    endfunction

    // =========================================================================
    // Sideband
    // =========================================================================

    logic       send_break, command_send, command_busy, command_done, command_timeout;
    logic [7:0] command;

    sideband_sender sender (
        .clock(reference_clock), .reset(reference_reset),
        .send_break(send_break), .send(command_send), .command(command),
        .acknowledge_seen(acknowledge_seen),
        .request(sideband_request), .data(sideband_data),
        .busy(command_busy), .done(command_done), .timed_out(command_timeout));

    // =========================================================================
    // Sequencer state
    // =========================================================================

    logic [3:0]  state, fail_state, cause, fail_index;
    logic [4:0]  step;
    logic [15:0] count;
    logic [15:0] trainings;
    logic        restart, clear_errors, clear_pending;

    logic signed [7:0] trim_of     [0:SLICERS-1];
    logic signed [7:0] low_code    [0:SLICERS-1];
    logic signed [7:0] high_code   [0:SLICERS-1];
    logic signed [7:0] centre_code [0:SLICERS-1];
    logic [6:0]        search      [0:SLICERS-1];
    logic [2:0]        search_bit;
    logic              level;

    logic [63:0] pass_map, joined;
    logic [6:0]  code, position, ui_codes;
    logic [6:0]  last_rise, last_fall;
    logic        rise_seen, fall_seen, repeat_phase;
    logic [5:0]  first_error, last_error, first_clean, last_clean;
    logic [6:0]  bounded_length;
    logic [5:0]  bounded_centre;
    logic [6:0]  run_length, best_length, best_end;
    logic [7:0]  sweep;
    logic [5:0]  phase_code, crossing_code, move_code, in_phase_next;
    logic [6:0]  candidate;
    logic [4:0]  move_return;

    logic [6:0]  start_code;
    logic [WIRES-1:0] reading, found, below;
    logic        downward;
    logic [6:0]  crossing_at [0:WIRES-1];
    logic [9:0]  last_margin [0:WIRES-1];     // ones from half the window at the code before
    logic        turn;

    // MODAL: flip points in quarter trim codes, deviations in eighths
    logic [7:0]         deviation [0:PAIRS*32-1];   // {pair, modal code}, worst of victims, levels, slicers
    logic [7:0]         loudest   [0:WIRES-1];      // by aggressor wire, over every code
    logic signed [10:0] quiet_sum [0:SLICERS-1];    // flip points with the partner low and high
    logic signed [9:0]  flip_point [0:SLICERS-1];
    logic signed [7:0] flip_code [0:SLICERS-1];
    logic signed [7:0] window_low [0:SLICERS-1];
    logic [4:0]        search_return;
    logic              search_first, group;
    logic [9:0]  least_deviation;                   // deviations summed 1, 2, 1 over neighbouring codes
    logic [7:0]  smooth_before, smooth_at;          // the two codes ahead of the one read
    logic [5:0]  tie_run, tie_longest;
    logic [4:0]  tie_start, tie_best;
    logic [MODAL_BITS-1:0] modal_code [0:PAIRS-1];
    logic [2:0]  pair;
    logic [15:0] wire_errors [0:WIRES-1];

    // =========================================================================
    // Helpers
    // =========================================================================

    function automatic logic edge_at(input logic [63:0] map, input int at, input logic rising);
        if (at < 1 || at > 63) return 1'b0;
        return rising ? (map[at] && !map[at - 1]) : (!map[at] && map[at - 1]);
    endfunction

    function automatic logic [6:0] wrapped(input logic [7:0] value, input logic [6:0] period);
        return (value >= {1'b0, period}) ? 7'(value - {1'b0, period}) : value[6:0];
    endfunction

    function automatic logic [5:0] wrapped_code(input logic [7:0] value, input logic [6:0] period);
        logic [6:0] folded;
        folded = wrapped(value, period);
        return folded[5:0];
    endfunction

    // slicer s searched in MODAL: a victim wire of the pair group
    function automatic logic active(input int s, input logic of_group, input logic of_turn);
        return ((s / 4) % 2 == int'(of_group)) && ((s / 2) % 2 == int'(of_turn));
    endfunction

    function automatic logic [7:0] magnitude(input logic signed [11:0] value);
        logic signed [11:0] size;
        size = value < 0 ? -value : value;
        return size > 255 ? 8'd255 : 8'(size);
    endfunction

    // the trim code where half the samples read one, in quarter codes, from the last step's count:
    // 1 mV rms of noise spreads the count over about 1.6 codes, 40 of 64 ones a code near the middle
    function automatic logic signed [9:0] interpolated(input logic signed [8:0] trim, input logic [9:0] ones);
        logic signed [10:0] excess;
        excess = 11'(signed'({1'b0, ones})) - 11'(MODAL_WINDOW * 2);
        return 10'(trim) * 10'sd4
             + 10'((excess * 11'(QUARTER_WEIGHT) + 11'(1 << (QUARTER_SHIFT - 1))) >>> QUARTER_SHIFT);
    endfunction

    function automatic logic [9:0] smoothed(input logic [7:0] earlier, input logic [7:0] middle, input logic [7:0] later);
        return 10'(earlier) + 10'(middle) * 10'd2 + 10'(later);
    endfunction

    function automatic logic signed [7:0] clamped(input logic signed [8:0] value);
        if (value > 63)  return 8'sd63;
        if (value < -63) return -8'sd63;
        return 8'(value);
    endfunction

    // =========================================================================
    // Sequencer
    // =========================================================================

    task automatic enter(input logic [3:0] next);
        state <= next;
        step  <= '0;
        count <= '0;
    endtask

    task automatic fail(input logic [3:0] reason, input logic [3:0] index);
        fail_state <= state;
        cause      <= reason;
        fail_index <= index;
        align      <= 1'b0;
        enter(STATE_FAIL);
    endtask

    task automatic send(input logic [2:0] opcode, input logic [4:0] argument);
        command      <= {opcode, argument};
        command_send <= 1'b1;
        if (opcode == COMMAND_PATTERN_ALL || opcode == COMMAND_PATTERN_EVEN || opcode == COMMAND_PATTERN_ODD)
            checking <= 1'b0;
    endtask

    // window_low and the bit count set; trims and flip codes follow in the search steps
    task automatic search_from(input logic [2:0] bits, input logic first, input logic [4:0] back);
        search_first  <= first;
        search_return <= back;
        search_bit    <= bits - 3'd1;
        for (int s = 0; s < SLICERS; s++) search[s] <= '0;
        step <= 5'd24;
    endtask

    task automatic measure(input logic [7:0] window, input logic clear);
        request_data <= {clear, window};
        request_send <= 1'b1;
        count        <= '0;
    endtask

    always_ff @(posedge reference_clock or posedge reference_reset) begin
        if (reference_reset) begin
            state           <= STATE_RESET;
            step            <= '0;
            count           <= '0;
            fail_state      <= STATE_RESET;
            cause           <= CAUSE_NONE;
            fail_index      <= '0;
            trainings       <= '0;
            divider_reset   <= 1'b1;
            send_break      <= 1'b0;
            command_send    <= 1'b0;
            command         <= '0;
            request_send    <= 1'b0;
            request_data    <= '0;
            align           <= 1'b0;
            link_ready      <= 1'b0;
            clear_pending   <= 1'b1;
            in_phase_next   <= '0;
            quadrature_code <= '0;
            clock_select    <= '0;
            search_bit      <= '0;
            level           <= 1'b0;
            pass_map        <= '0;
            joined          <= '0;
            code            <= '0;
            position        <= '0;
            ui_codes        <= '0;
            last_rise       <= '0;
            last_fall       <= '0;
            rise_seen       <= 1'b0;
            fall_seen       <= 1'b0;
            repeat_phase    <= 1'b0;
            first_error     <= '0;
            last_error      <= '0;
            first_clean     <= '0;
            last_clean      <= '0;
            bounded_length  <= '0;
            bounded_centre  <= '0;
            run_length      <= '0;
            best_length     <= '0;
            best_end        <= '0;
            sweep           <= '0;
            phase_code      <= '0;
            crossing_code   <= '0;
            move_code       <= '0;
            move_return     <= '0;
            candidate       <= '0;
            checking        <= 1'b0;
            start_code      <= '0;
            reading         <= '0;
            found           <= '0;
            below           <= '0;
            downward        <= 1'b0;
            turn            <= 1'b0;
            group           <= 1'b0;
            pair            <= '0;
            search_return   <= '0;
            search_first    <= 1'b0;
            for (int s = 0; s < SLICERS; s++) begin
                trim_of[s]     <= '0;
                low_code[s]    <= '0;
                high_code[s]   <= '0;
                centre_code[s] <= '0;
                search[s]      <= '0;
                quiet_sum[s]   <= '0;
                flip_point[s]  <= '0;
                flip_code[s]   <= '0;
                window_low[s]  <= '0;
            end
            for (int w = 0; w < WIRES; w++) begin
                crossing_at[w] <= '0;
                last_margin[w] <= '0;
                wire_errors[w] <= '0;
                loudest[w]     <= '0;
            end
            for (int p = 0; p < PAIRS; p++) modal_code[p] <= '0;
            for (int k = 0; k < PAIRS * 32; k++) deviation[k] <= '0;
            least_deviation <= '0;
            smooth_before   <= '0;
            smooth_at       <= '0;
            tie_run     <= '0;
            tie_longest <= '0;
            tie_start   <= '0;
            tie_best    <= '0;
        end else begin
            send_break   <= 1'b0;
            command_send <= 1'b0;
            request_send <= 1'b0;
            count        <= count + 16'd1;
            if (clear_errors) clear_pending <= 1'b1;
            if (command_done && command == {COMMAND_PATTERN_ALL, 2'b0, PATTERN_PRBS}) checking <= 1'b1;

            if (restart || (!ready_seen && state != STATE_RESET && state != STATE_LINK)) begin
                enter(STATE_RESET);
            end else begin
                case (state)

                // -------------------------------------------------------------
                // RESET and LINK
                // -------------------------------------------------------------

                STATE_RESET: begin
                    cause           <= CAUSE_NONE;
                    fail_state      <= STATE_RESET;
                    fail_index      <= '0;
                    divider_reset   <= 1'b1;
                    align           <= 1'b0;
                    checking        <= 1'b0;
                    link_ready      <= 1'b0;
                    repeat_phase    <= 1'b0;
                    // the word clock has stopped before its code jumps back
                    if (count >= MOVE_HOLD) begin
                        clock_select    <= '0;
                        in_phase_next   <= '0;
                        quadrature_code <= '0;
                        for (int s = 0; s < SLICERS; s++) trim_of[s] <= '0;
                        for (int p = 0; p < PAIRS; p++) modal_code[p] <= '0;
                    end
                    if (count == RESET_CYCLES - 1) begin
                        trainings <= trainings + 16'd1;
                        enter(STATE_LINK);
                    end
                end

                // no time-out while the partner is absent
                STATE_LINK: case (step)
                    0: if (ready_seen && !command_busy) begin
                        send_break <= 1'b1;
                        step       <= 1;
                    end
                    1: if (command_done) begin
                        send(COMMAND_PING, '0);
                        step <= 2;
                    end
                    default: if (command_done) enter(STATE_CLOCKS);
                             else if (command_timeout) fail(CAUSE_SIDEBAND, '0);
                endcase

                // -------------------------------------------------------------
                // CLOCKS: both dies' dividers re-phased
                // -------------------------------------------------------------

                STATE_CLOCKS: case (step)
                    0: begin
                        send(COMMAND_MODAL_ALL, '0);
                        step <= 4;
                    end
                    4: if (command_done) begin
                        send(COMMAND_DIVIDERS, '0);
                        step <= 1;
                    end else if (command_timeout) fail(CAUSE_SIDEBAND, '0);
                    1: if (command_done) begin
                        count <= '0;
                        step  <= 2;
                    end else if (command_timeout) fail(CAUSE_SIDEBAND, '0);
                    2: if (count == DIVIDER_CYCLES - 1) begin
                        divider_reset <= 1'b0;
                        count         <= '0;
                        step          <= 3;
                    end
                    default: if (count == RESTART_CYCLES - 1) enter(STATE_OFFSET);
                endcase

                // -------------------------------------------------------------
                // OFFSET: each slicer's flip code at both levels, mean loaded
                // -------------------------------------------------------------

                STATE_OFFSET: case (step)
                    0: begin
                        level <= 1'b0;
                        send(COMMAND_PATTERN_ALL, {2'b0, PATTERN_LOW});
                        step <= 1;
                    end
                    1: if (command_done) begin
                        search_bit <= 3'd6;
                        for (int s = 0; s < SLICERS; s++) search[s] <= '0;
                        step <= 2;
                    end else if (command_timeout) fail(CAUSE_SIDEBAND, '0);
                    2: begin
                        for (int s = 0; s < SLICERS; s++)
                            trim_of[s] <= clamped(9'(signed'({1'b0, search[s] | (7'd1 << search_bit)})) - 9'sd64);
                        count <= '0;
                        step  <= 3;
                    end
                    3: if (count == SETTLE_CYCLES - 1) begin
                        measure(OFFSET_WINDOW[7:0], 1'b0);
                        step <= 4;
                    end
                    4: if (result_valid) begin
                        // ones in most samples: the level sits above this threshold
                        for (int s = 0; s < SLICERS; s++)
                            if (ones_of(s) > 10'(OFFSET_WINDOW * 2))
                                search[s] <= search[s] | (7'd1 << search_bit);
                        if (search_bit == 0) step <= 5;
                        else begin
                            search_bit <= search_bit - 3'd1;
                            step       <= 2;
                        end
                    end else if (count == MEASURE_TIMEOUT) fail(CAUSE_RECEIVE_CLOCK, '0);
                    5: begin
                        for (int s = 0; s < SLICERS; s++) begin
                            if (!level) low_code[s]  <= 8'(signed'({1'b0, search[s]})) - 8'sd64;
                            else        high_code[s] <= 8'(signed'({1'b0, search[s]})) - 8'sd64;
                        end
                        if (!level) begin
                            level <= 1'b1;
                            send(COMMAND_PATTERN_ALL, {2'b0, PATTERN_HIGH});
                            step <= 1;
                        end else begin
                            step <= 6;
                        end
                    end
                    default: begin
                        logic       out_of_range, no_swing;
                        logic [3:0] range_index, swing_index;
                        out_of_range = 1'b0;
                        no_swing     = 1'b0;
                        range_index  = '0;
                        swing_index  = '0;
                        for (int s = SLICERS - 1; s >= 0; s--) begin
                            if (low_code[s] <= -63 || low_code[s] >= 63 || high_code[s] <= -63 || high_code[s] >= 63) begin
                                out_of_range = 1'b1;
                                range_index  = 4'(s);
                            end
                            if (high_code[s] - low_code[s] < MIN_SWING_CODES) begin
                                no_swing    = 1'b1;
                                swing_index = 4'(s / 2);
                            end
                        end
                        if (out_of_range) begin
                            fail(CAUSE_TRIM_RANGE, range_index);
                        end else if (no_swing) begin
                            fail(CAUSE_DEAD_WIRE, swing_index);
                        end else begin
                            for (int s = 0; s < SLICERS; s++) begin
                                centre_code[s] <= 8'((9'(low_code[s]) + 9'(high_code[s]) + 9'sd1) >>> 1);
                                trim_of[s]     <= 8'((9'(low_code[s]) + 9'(high_code[s]) + 9'sd1) >>> 1);
                            end
                            enter(STATE_PHASE);
                        end
                    end
                endcase

                // -------------------------------------------------------------
                // PHASE: PRBS7 scan of the in-phase code, runs joined modulo the UI
                // -------------------------------------------------------------

                STATE_PHASE: case (step)
                    0: begin
                        send(COMMAND_PATTERN_ALL, {2'b0, PATTERN_PRBS});
                        if (!repeat_phase) ui_codes <= '0;
                        step <= 1;
                    end
                    1: if (command_done) begin
                        code         <= '0;
                        clock_select <= '0;
                        if (in_phase_next != 0) begin
                            // the repeat starts from the trained code: a jump, made with the dividers held
                            move_code     <= '0;
                            move_return   <= 5'd2;
                            divider_reset <= 1'b1;
                            count         <= '0;
                            step          <= 5'd19;
                        end else begin
                            step <= 2;
                        end
                    end else if (command_timeout) fail(CAUSE_SIDEBAND, '0);
                    2: begin
                        in_phase_next <= code[5:0];
                        count <= '0;
                        step  <= 3;
                    end
                    3: if (count == SETTLE_CYCLES - 1) begin
                        measure(PHASE_WINDOW[7:0], 1'b1);
                        step <= 4;
                    end
                    4: if (result_valid) begin
                        logic clean;
                        clean = 1'b1;
                        for (int w = 0; w < WIRES; w++) clean = clean & (errors_of(w) == 0);
                        pass_map[code] <= clean;
                        if (code == 63) begin
                            code <= '0;
                            step <= 5;
                        end else begin
                            code <= code + 7'd1;
                            step <= 2;
                        end
                    end else if (count == MEASURE_TIMEOUT) fail(CAUSE_RECEIVE_CLOCK, '0);

                    // error edges of one kind, and the ends of the errors and of the clean codes
                    5: begin
                        rise_seen      <= 1'b0;
                        fall_seen      <= 1'b0;
                        candidate      <= '0;
                        first_error    <= 6'd63;
                        last_error     <= '0;
                        first_clean    <= 6'd63;
                        last_clean     <= '0;
                        bounded_length <= '0;
                        step           <= 6;
                    end
                    6: begin
                        if (edge_at(pass_map, code, 1'b1)) begin
                            if (rise_seen && code - last_rise >= UI_CODES_MIN &&
                                (candidate == 0 || code - last_rise < candidate))
                                candidate <= code - last_rise;
                            rise_seen <= 1'b1;
                            last_rise <= code;
                        end
                        if (edge_at(pass_map, code, 1'b0)) begin
                            if (fall_seen && code - last_fall >= UI_CODES_MIN &&
                                (candidate == 0 || code - last_fall < candidate))
                                candidate <= code - last_fall;
                            fall_seen <= 1'b1;
                            last_fall <= code;
                            // a clean run with errors at both ends
                            if (rise_seen && code - last_rise > bounded_length) begin
                                bounded_length <= code - last_rise;
                                bounded_centre <= 6'(code - 7'd1 - ((code - last_rise - 7'd1) >> 1));
                            end
                        end
                        if (pass_map[code]) begin
                            if (code[5:0] < first_clean) first_clean <= code[5:0];
                            last_clean <= code[5:0];
                        end else begin
                            if (code[5:0] < first_error) first_error <= code[5:0];
                            last_error <= code[5:0];
                        end
                        if (code == 63) step <= 7;
                        else            code <= code + 7'd1;
                    end

                    // UI in codes: two edges of one kind, else the kept UI, the table, or the bound if above it
                    7: begin
                        logic [6:0] low_end, high_end, bound;
                        // one crossing in the scan: its copies a UI away lie beyond both ends
                        if (!pass_map[0] && !pass_map[63]) begin
                            low_end  = 7'd64 - {1'b0, first_clean};
                            high_end = {1'b0, last_clean} + 7'd1;
                        end else begin
                            low_end  = {1'b0, last_error} + 7'd1;
                            high_end = 7'd64 - {1'b0, first_error};
                        end
                        bound = (low_end > high_end) ? low_end : high_end;
                        if (candidate != 0)
                            ui_codes <= candidate;
                        else if (repeat_phase)
                            ;   // the UI belongs to the delay line, not the modal codes
                        else if (&pass_map || bound <= 7'(UI_CODES_TABLE))
                            ui_codes <= 7'(UI_CODES_TABLE);
                        else
                            ui_codes <= bound;
                        step <= 10;
                    end

                    // error-free codes folded onto one UI
                    10: begin
                        joined   <= '1;
                        code     <= '0;
                        position <= '0;
                        step     <= 11;
                    end
                    11: begin
                        if (!pass_map[code]) joined[position] <= 1'b0;
                        position <= (position + 7'd1 == ui_codes) ? 7'd0 : position + 7'd1;
                        if (code == 63) begin
                            sweep       <= '0;
                            position    <= '0;
                            run_length  <= '0;
                            best_length <= '0;
                            best_end    <= '0;
                            step        <= 12;
                        end else begin
                            code <= code + 7'd1;
                        end
                    end

                    // longest run, twice round the circle
                    12: begin
                        if (joined[position]) begin
                            if (run_length < ui_codes) begin
                                run_length <= run_length + 7'd1;
                                if (run_length + 7'd1 > best_length) begin
                                    best_length <= run_length + 7'd1;
                                    best_end    <= position;
                                end
                            end
                        end else begin
                            run_length <= '0;
                        end
                        position <= (position + 7'd1 == ui_codes) ? 7'd0 : position + 7'd1;
                        if (sweep == {ui_codes, 1'b0} - 8'd1) step <= 13;
                        else                                  sweep <= sweep + 8'd1;
                    end
                    13: begin
                        if ({best_length, 2'b00} < {2'b00, ui_codes}) begin
                            fail(CAUSE_NO_EYE, '0);
                        end else begin
                            logic [5:0] centre;
                            // a run between two error regions is the eye as it stands, free of the UI's error
                            if ({bounded_length, 2'b00} >= {2'b00, ui_codes})
                                centre = bounded_centre;
                            else
                                centre = wrapped_code({1'b0, best_end} + {1'b0, ui_codes}
                                                      - {1'b0, (best_length - 7'd1) >> 1}, ui_codes);
                            // no error at any in-phase code: half a UI from the crossing found on the toggle
                            if (repeat_phase && &pass_map)
                                centre = ({1'b0, crossing_code} + {1'b0, ui_codes[6:1]} <= 7'd63)
                                         ? crossing_code + ui_codes[6:1] : crossing_code - ui_codes[6:1];
                            phase_code    <= centre;
                            move_code     <= centre;
                            move_return   <= 5'd14;
                            divider_reset <= 1'b1;
                            count         <= '0;
                            step          <= 5'd19;
                        end
                    end
                    14: if (repeat_phase) begin
                        state <= STATE_PRBS;
                        step  <= 5'd6;
                        count <= '0;
                    end else begin
                        enter(STATE_CROSSING);
                    end

                    // in-phase code moved with the dividers held, then the word clock re-phased
                    19: begin
                        if (count == MOVE_HOLD) in_phase_next <= move_code;
                        if (count == DIVIDER_CYCLES - 1) begin
                            divider_reset <= 1'b0;
                            count         <= '0;
                            step          <= 5'd20;
                        end
                    end
                    default: if (count == RESTART_CYCLES - 1) step <= move_return;
                endcase

                // -------------------------------------------------------------
                // CROSSING: one slicer of a toggling wire on the quadrature clock
                // -------------------------------------------------------------

                STATE_CROSSING: case (step)
                    0: begin
                        turn <= 1'b0;
                        step <= 1;
                    end
                    1: if (!command_busy) begin
                        send(COMMAND_PATTERN_ALL, {2'b0, PATTERN_LOW});
                        step <= 2;
                    end
                    2: if (command_done) begin
                        send(turn ? COMMAND_PATTERN_ODD : COMMAND_PATTERN_EVEN, {2'b0, PATTERN_TOGGLE});
                        step <= 3;
                    end else if (command_timeout) fail(CAUSE_SIDEBAND, '0);
                    3: if (command_done) begin
                        for (int w = 0; w < WIRES; w++) clock_select[w] <= (w % 2) == int'(turn);
                        start_code <= {1'b0, phase_code};
                        code       <= {1'b0, phase_code};
                        downward   <= 1'b0;
                        for (int w = 0; w < WIRES; w++)
                            if ((w % 2) == int'(turn)) begin
                                found[w] <= 1'b0;
                                below[w] <= 1'b0;
                            end
                        step <= 4;
                    end else if (command_timeout) fail(CAUSE_SIDEBAND, '0);
                    4: begin
                        quadrature_code <= code[5:0];
                        count <= '0;
                        step  <= 5;
                    end
                    5: if (count == SETTLE_CYCLES - 1) begin
                        measure(CROSSING_WINDOW[7:0], 1'b0);
                        step <= 6;
                    end

                    // the reading at the eye centre, then the change of reading nearest it
                    6: if (result_valid) begin
                        logic all_found;
                        all_found = 1'b1;
                        for (int w = 0; w < WIRES; w++) begin
                            if ((w % 2) == int'(turn)) begin
                                logic       now;
                                logic [9:0] margin;
                                now    = ones_of(2 * w) > 10'(CROSSING_WINDOW * 2);
                                margin = now ? ones_of(2 * w) - 10'(CROSSING_WINDOW * 2)
                                             : 10'(CROSSING_WINDOW * 2) - ones_of(2 * w);
                                last_margin[w] <= margin;
                                if (code == start_code && !downward) begin
                                    reading[w] <= now;
                                    all_found = 1'b0;
                                end else if (!found[w] && now != reading[w]) begin
                                    // of the codes either side of the change, the one whose count lies nearer half
                                    found[w]       <= 1'b1;
                                    below[w]       <= downward;
                                    crossing_at[w] <= (last_margin[w] >= margin) ? code
                                                      : downward ? code + 7'd1 : code - 7'd1;
                                end else if (!found[w]) begin
                                    all_found = 1'b0;
                                end
                            end
                        end
                        if (all_found) begin
                            step <= 7;
                        end else if (!downward && code != 63) begin
                            code <= code + 7'd1;
                            step <= 4;
                        end else if (!downward && start_code != 0) begin
                            // the crossing half a UI later lies beyond the range: the one half a UI earlier
                            downward <= 1'b1;
                            code     <= start_code - 7'd1;
                            step     <= 4;
                            for (int w = 0; w < WIRES; w++) last_margin[w] <= 10'(CROSSING_WINDOW * 2);
                        end else if (downward && code != 0) begin
                            code <= code - 7'd1;
                            step <= 4;
                        end else begin
                            for (int w = WIRES - 1; w >= 0; w--)
                                if ((w % 2) == int'(turn) && !found[w]) fail(CAUSE_NO_CROSSING, 4'(w));
                        end
                    end else if (count == MEASURE_TIMEOUT) fail(CAUSE_RECEIVE_CLOCK, '0);
                    default: if (!turn) begin
                        turn <= 1'b1;
                        step <= 1;
                    end else begin
                        // crossings found on both sides of the start lie a UI apart: the earlier ones move up by it
                        logic [9:0] total;
                        logic [6:0] mean;
                        logic       mixed;
                        mixed = (|below) && !(&below);
                        total = '0;
                        for (int w = 0; w < WIRES; w++)
                            total = total + {3'b0, crossing_at[w]} + ((mixed && below[w]) ? {3'b0, ui_codes} : 10'd0);
                        mean = 7'((total + 10'd4) >> 3);
                        if (mean > 7'd63) mean = mean - ui_codes;
                        crossing_code   <= mean[5:0];
                        quadrature_code <= mean[5:0];
                        enter(STATE_MODAL);
                    end
                endcase

                // -------------------------------------------------------------
                // MODAL: the quiet victim's deviation, the trim DAC as its ADC
                // -------------------------------------------------------------

                STATE_MODAL: case (step)
                    0: begin
                        group           <= 1'b0;
                        turn            <= 1'b0;
                        level           <= 1'b0;
                        clock_select    <= '1;
                        quadrature_code <= crossing_code;
                        for (int k = 0; k < PAIRS * 32; k++) deviation[k] <= '0;
                        for (int w = 0; w < WIRES; w++) loudest[w] <= '0;
                        step <= 1;
                    end

                    // victims of the pair group at their level, every other wire low
                    1: if (!command_busy) begin
                        send(COMMAND_PATTERN_ALL, {2'b0, PATTERN_LOW});
                        step <= 2;
                    end
                    2: if (command_done) begin
                        if (level) begin
                            send(turn ? COMMAND_PATTERN_ODD : COMMAND_PATTERN_EVEN,
                                 {group ? PAIRS_1_3 : PAIRS_0_2, PATTERN_HIGH});
                            step <= 3;
                        end else begin
                            step <= 4;
                        end
                    end else if (command_timeout) fail(CAUSE_SIDEBAND, '0);
                    3: if (command_done) step <= 4;
                       else if (command_timeout) fail(CAUSE_SIDEBAND, '0);

                    // quiet level: flip codes with the partner low, then high
                    4: begin
                        for (int s = 0; s < SLICERS; s++)
                            if (active(s, group, turn))
                                window_low[s] <= clamped(9'(level ? high_code[s] : low_code[s]) - 9'sd8);
                        search_from(3'(QUIET_BITS), 1'b1, 5'd5);
                    end
                    5: begin
                        for (int s = 0; s < SLICERS; s++)
                            quiet_sum[s] <= 11'(flip_point[s]);
                        send(turn ? COMMAND_PATTERN_EVEN : COMMAND_PATTERN_ODD,
                             {group ? PAIRS_1_3 : PAIRS_0_2, PATTERN_HIGH});
                        step <= 6;
                    end
                    6: if (command_done) search_from(3'(QUIET_BITS), 1'b1, 5'd7);
                       else if (command_timeout) fail(CAUSE_SIDEBAND, '0);
                    7: begin
                        for (int s = 0; s < SLICERS; s++)
                            quiet_sum[s] <= quiet_sum[s] + 11'(flip_point[s]);
                        send(turn ? COMMAND_PATTERN_EVEN : COMMAND_PATTERN_ODD,
                             {group ? PAIRS_1_3 : PAIRS_0_2, PATTERN_TOGGLE});
                        code <= '0;
                        step <= 8;
                    end
                    8: if (command_done) step <= 9;
                       else if (command_timeout) fail(CAUSE_SIDEBAND, '0);

                    // partner toggling: each code's flip codes, code 0 around the quiet level, the rest tracked
                    9: begin
                        send(COMMAND_MODAL_ALL, code[4:0]);
                        step <= 10;
                    end
                    10: if (command_done) begin
                        for (int s = 0; s < SLICERS; s++)
                            if (active(s, group, turn))
                                window_low[s] <= (code == 0) ? clamped(9'((quiet_sum[s] + 11'sd4) >>> 3) - 9'sd16)
                                                             : clamped(9'(flip_code[s]) - 9'sd2);
                        search_from(code == 0 ? 3'(FIRST_BITS) : 3'(TRACK_BITS), 1'b1, 5'd11);
                    end else if (command_timeout) fail(CAUSE_SIDEBAND, '0);
                    11: begin
                        for (int p = 0; p < PAIRS; p++) begin
                            if (p % 2 == int'(group)) begin
                                logic [7:0] worst;
                                worst = '0;
                                for (int k = 0; k < 2; k++) begin
                                    logic signed [7:0] flip;
                                    logic [7:0]        size;
                                    flip = clamped(9'(window_low[4*p + 2*int'(turn) + k]) + 9'(search[4*p + 2*int'(turn) + k]));
                                    size = magnitude(12'(flip_point[4*p + 2*int'(turn) + k]) * 12'sd2
                                                     - 12'(quiet_sum[4*p + 2*int'(turn) + k]));
                                    flip_code[4*p + 2*int'(turn) + k] <= flip;
                                    if (size > worst) worst = size;
                                end
                                if (worst > deviation[{p[1:0], code[4:0]}]) deviation[{p[1:0], code[4:0]}] <= worst;
                                if (worst > loudest[2*p + 1 - int'(turn)]) loudest[2*p + 1 - int'(turn)] <= worst;
                            end
                        end
                        if (code == 31) begin
                            step <= 12;
                        end else begin
                            code <= code + 7'd1;
                            step <= 9;
                        end
                    end

                    // next level, victim and pair group
                    12: begin
                        {group, turn, level} <= {group, turn, level} + 3'd1;
                        step <= (&{group, turn, level}) ? 5'd13 : 5'd1;
                    end

                    // an aggressor heard at no code above the noise is dead
                    13: begin
                        logic       dead;
                        logic [3:0] dead_wire;
                        dead      = 1'b0;
                        dead_wire = '0;
                        for (int w = WIRES - 1; w >= 0; w--)
                            if (loudest[w] <= 8'(DEAD_DEVIATION)) begin
                                dead      = 1'b1;
                                dead_wire = 4'(w);
                            end
                        if (dead) begin
                            fail(CAUSE_DEAD_WIRE, dead_wire);
                        end else begin
                            pair            <= '0;
                            code            <= '0;
                            least_deviation <= '1;
                            step            <= 14;
                        end
                    end

                    // least smoothed deviation of the pair, then the centre of the longest run of its ties;
                    // code reads the deviation one ahead of the code smoothed, the end codes repeated
                    14: begin
                        logic [7:0] read;
                        logic [9:0] sum;
                        read = deviation[{pair[1:0], code == 32 ? 5'd31 : code[4:0]}];
                        sum  = smoothed(smooth_before, smooth_at, read);
                        smooth_before <= (code == 0) ? read : smooth_at;
                        smooth_at     <= read;
                        if (code != 0 && sum < least_deviation) least_deviation <= sum;
                        if (code == 32) begin
                            code        <= '0;
                            tie_run     <= '0;
                            tie_longest <= '0;
                            tie_start   <= '0;
                            tie_best    <= '0;
                            step        <= 15;
                        end else begin
                            code <= code + 7'd1;
                        end
                    end
                    15: begin
                        logic [7:0] read;
                        logic [9:0] sum;
                        read = deviation[{pair[1:0], code == 32 ? 5'd31 : code[4:0]}];
                        sum  = smoothed(smooth_before, smooth_at, read);
                        smooth_before <= (code == 0) ? read : smooth_at;
                        smooth_at     <= read;
                        if (code != 0) begin
                            if ({1'b0, sum} <= {1'b0, least_deviation} + 11'(TIE_DEVIATION)) begin
                                if (tie_run == 0) tie_start <= 5'(code - 7'd1);
                                tie_run <= tie_run + 6'd1;
                                if (tie_run + 6'd1 > tie_longest) begin
                                    tie_longest <= tie_run + 6'd1;
                                    tie_best    <= (tie_run == 0) ? 5'(code - 7'd1) : tie_start;
                                end
                            end else begin
                                tie_run <= '0;
                            end
                        end
                        if (code == 32) step <= 16;
                        else            code <= code + 7'd1;
                    end
                    16: begin
                        modal_code[pair[1:0]] <= 5'(tie_best + 5'(tie_longest >> 1));   // the later of two middles
                        if (pair == PAIRS - 1) begin
                            for (int s = 0; s < SLICERS; s++) trim_of[s] <= centre_code[s];
                            clock_select <= '0;
                            enter(STATE_PRBS);
                        end else begin
                            pair            <= pair + 3'd1;
                            code            <= '0;
                            least_deviation <= '1;
                            step            <= 14;
                        end
                    end

                    // successive approximation of the active slicers' flip codes, window_low upwards
                    24: begin
                        for (int s = 0; s < SLICERS; s++)
                            if (active(s, group, turn))
                                trim_of[s] <= clamped(9'(window_low[s]) + 9'(search[s] | (7'd1 << search_bit)));
                        count <= '0;
                        step  <= 25;
                    end
                    25: if (count == (search_first ? SETTLE_CYCLES : MODAL_SETTLE) - 1) begin
                        measure(MODAL_WINDOW[7:0], 1'b0);
                        search_first <= 1'b0;
                        step         <= 26;
                    end
                    26: if (result_valid) begin
                        // ones in most samples: the victim sits above this threshold
                        for (int s = 0; s < SLICERS; s++) begin
                            if (active(s, group, turn) && ones_of(s) > 10'(MODAL_WINDOW * 2))
                                search[s] <= search[s] | (7'd1 << search_bit);
                            if (active(s, group, turn) && search_bit == 0)
                                flip_point[s] <= interpolated(9'(window_low[s]) + 9'(search[s] | 7'd1), ones_of(s));
                        end
                        if (search_bit == 0) begin
                            step <= search_return;
                        end else begin
                            search_bit <= search_bit - 3'd1;
                            step       <= 24;
                        end
                    end else if (count == MEASURE_TIMEOUT) fail(CAUSE_RECEIVE_CLOCK, '0);
                    default: ;
                endcase

                // -------------------------------------------------------------
                // PRBS: trained codes, PHASE once more, every checker locked
                // -------------------------------------------------------------

                STATE_PRBS: case (step)
                    0: begin
                        pair <= '0;
                        step <= 1;
                    end
                    1: if (!command_busy) begin
                        send(COMMAND_SELECT_PAIR, {3'b0, pair[1:0]});
                        step <= 2;
                    end
                    2: if (command_done) begin
                        send(COMMAND_MODAL_PAIR, modal_code[pair[1:0]]);
                        step <= 3;
                    end else if (command_timeout) fail(CAUSE_SIDEBAND, '0);
                    3: if (command_done) begin
                        if (pair == PAIRS - 1) begin
                            repeat_phase <= 1'b1;
                            enter(STATE_PHASE);
                        end else begin
                            pair <= pair + 3'd1;
                            step <= 1;
                        end
                    end else if (command_timeout) fail(CAUSE_SIDEBAND, '0);
                    default: if (&locked) begin
                        enter(STATE_ALIGN);
                    end else if (count == LOCK_CYCLES - 1) begin
                        for (int w = WIRES - 1; w >= 0; w--)
                            if (!locked[w]) fail(CAUSE_PRBS_LOCK, 4'(w));
                    end
                endcase

                // -------------------------------------------------------------
                // ALIGN: marker word, one bit slip at a time
                // -------------------------------------------------------------

                STATE_ALIGN: case (step)
                    0: begin
                        send(COMMAND_PATTERN_ALL, {2'b0, PATTERN_MARKER});
                        step <= 1;
                    end
                    1: if (command_done) begin
                        align <= 1'b1;
                        count <= '0;
                        step  <= 2;
                    end else if (command_timeout) fail(CAUSE_SIDEBAND, '0);
                    2: if (&aligned) begin
                        send(COMMAND_PATTERN_ALL, {2'b0, PATTERN_USER});
                        step <= 3;
                    end else if (count == ALIGN_TIMEOUT - 1) begin
                        for (int w = WIRES - 1; w >= 0; w--)
                            if (!aligned[w]) fail(CAUSE_ALIGN, 4'(w));
                    end
                    default: if (command_done) begin
                        link_ready    <= 1'b1;
                        clear_pending <= 1'b1;
                        enter(STATE_READY);
                    end else if (command_timeout) fail(CAUSE_SIDEBAND, '0);
                endcase

                // -------------------------------------------------------------
                // READY: error counters read without a stop
                // -------------------------------------------------------------

                STATE_READY: case (step)
                    0: begin
                        measure(8'(READY_WINDOW), clear_pending);
                        clear_pending <= clear_errors;
                        step <= 1;
                    end
                    default: if (result_valid) begin
                        for (int w = 0; w < WIRES; w++) wire_errors[w] <= errors_of(w);
                        step <= 0;
                    end else if (count == MEASURE_TIMEOUT) begin
                        link_ready <= 1'b0;
                        fail(CAUSE_RECEIVE_CLOCK, '0);
                    end
                endcase

                default: begin
                    link_ready <= 1'b0;
                end
                endcase
            end
        end
    end

    // =========================================================================
    // Registers
    // =========================================================================

    always_ff @(posedge reference_clock or posedge reference_reset) begin
        if (reference_reset) begin
            reference_short <= 1'b0;
            restart         <= 1'b0;
            clear_errors    <= 1'b0;
        end else begin
            restart      <= register_write && register_address == 6'h00 && register_write_data[0];
            clear_errors <= register_write && register_address == 6'h00 && register_write_data[2];
            if (register_write && register_address == 6'h00) reference_short <= register_write_data[1];
        end
    end

    always @* begin
        register_read_data = '0;
        if (register_address == 6'h00)
            register_read_data = {30'b0, reference_short, 1'b0};
        else if (register_address == 6'h01)
            register_read_data = {6'b0, locked, link_ready, !ready_seen, fail_index, fail_state, cause, state};
        else if (register_address == 6'h02)
            register_read_data = {9'b0, ui_codes, 2'b0, quadrature_code, 2'b0, in_phase_code};
        else if (register_address == 6'h03)
            for (int p = 0; p < PAIRS; p++) register_read_data[8*p +: 8] = {3'b0, modal_code[p]};
        else if (register_address == 6'h04)
            register_read_data = {16'b0, trainings};
        else if (register_address[5:4] == 2'b01)
            register_read_data = {9'b0, high_code[register_address[3:0]][6:0], 1'b0,
                                  low_code[register_address[3:0]][6:0], 1'b0,
                                  trim_codes[register_address[3:0]*TRIM_BITS +: TRIM_BITS]};
        else if (register_address[5:3] == 3'b100)
            register_read_data = {16'b0, wire_errors[register_address[2:0]]};
    end

    // a die reset holds the dividers at once and moves the in-phase code a cycle later, so no runt reaches them
    always_ff @(posedge reference_clock) in_phase_code <= in_phase_next;

    // sign and magnitude for the trim DACs
    always @* begin
        for (int s = 0; s < SLICERS; s++)
            trim_codes[s*TRIM_BITS +: TRIM_BITS] = trim_of[s] < 0 ? {1'b1, 6'(-trim_of[s])} : {1'b0, 6'(trim_of[s])};
    end

endmodule
