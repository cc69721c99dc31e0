// =============================================================================
// lenmodo_pkg.sv -- shared constants of the lenmodo logic
// =============================================================================

package lenmodo_pkg;

    // -------------------------------------------------------------------------
    // Bus
    // -------------------------------------------------------------------------

    localparam int WIRES         = 8;
    localparam int PAIRS         = 4;
    localparam int SLICERS       = 16;
    localparam int LANE_BITS     = 8;      // a wire's bits at the 250 MHz word clock
    localparam int WORD_BITS     = 16;     // a wire's user word at 125 MHz
    localparam int TRIM_BITS     = 7;      // sign and 6-bit magnitude
    localparam int MODAL_BITS    = 5;
    localparam int CLOCK_BITS    = 6;

    // -------------------------------------------------------------------------
    // Patterns of the transmit half
    // -------------------------------------------------------------------------

    localparam logic [2:0] PATTERN_USER   = 3'd0;
    localparam logic [2:0] PATTERN_LOW    = 3'd1;
    localparam logic [2:0] PATTERN_HIGH   = 3'd2;
    localparam logic [2:0] PATTERN_TOGGLE = 3'd3;
    localparam logic [2:0] PATTERN_PRBS   = 3'd4;
    localparam logic [2:0] PATTERN_MARKER = 3'd5;

    // all 16 rotations differ, eight ones
    localparam logic [15:0] MARKER = 16'h0F35;

    // -------------------------------------------------------------------------
    // Sideband commands: opcode [7:5], argument [4:0]
    // -------------------------------------------------------------------------

    localparam logic [2:0] COMMAND_PING         = 3'd0;
    localparam logic [2:0] COMMAND_PATTERN_ALL  = 3'd1;
    localparam logic [2:0] COMMAND_PATTERN_EVEN = 3'd2;
    localparam logic [2:0] COMMAND_PATTERN_ODD  = 3'd3;
    localparam logic [2:0] COMMAND_MODAL_ALL    = 3'd4;
    localparam logic [2:0] COMMAND_SELECT_PAIR  = 3'd5;
    localparam logic [2:0] COMMAND_MODAL_PAIR   = 3'd6;
    localparam logic [2:0] COMMAND_DIVIDERS     = 3'd7;

    // argument bits [4:3] of the even and odd pattern commands: the pairs they reach
    localparam logic [1:0] PAIRS_ALL    = 2'd0;
    localparam logic [1:0] PAIRS_0_2    = 2'd1;
    localparam logic [1:0] PAIRS_1_3    = 2'd2;

    localparam int SYMBOLS       = 4;      // two bits a symbol
    localparam int BREAK_CYCLES  = 16;     // request low, data 11: symbol count restarts
    localparam int BREAK_SEEN    = 8;

    // -------------------------------------------------------------------------
    // Receive-half states and causes of FAIL
    // -------------------------------------------------------------------------

    localparam logic [3:0] STATE_RESET    = 4'd0;
    localparam logic [3:0] STATE_LINK     = 4'd1;
    localparam logic [3:0] STATE_CLOCKS   = 4'd2;
    localparam logic [3:0] STATE_OFFSET   = 4'd3;
    localparam logic [3:0] STATE_PHASE    = 4'd4;
    localparam logic [3:0] STATE_CROSSING = 4'd5;
    localparam logic [3:0] STATE_MODAL    = 4'd6;
    localparam logic [3:0] STATE_PRBS     = 4'd7;
    localparam logic [3:0] STATE_ALIGN    = 4'd8;
    localparam logic [3:0] STATE_READY    = 4'd9;
    localparam logic [3:0] STATE_FAIL     = 4'd10;

    localparam logic [3:0] CAUSE_NONE          = 4'd0;
    localparam logic [3:0] CAUSE_SIDEBAND      = 4'd1;   // no acknowledge
    localparam logic [3:0] CAUSE_RECEIVE_CLOCK = 4'd2;   // no measurement from the word clock
    localparam logic [3:0] CAUSE_TRIM_RANGE    = 4'd3;   // a trim search at full scale
    localparam logic [3:0] CAUSE_DEAD_WIRE     = 4'd4;   // no swing, or a dead aggressor
    localparam logic [3:0] CAUSE_NO_EYE        = 4'd5;
    localparam logic [3:0] CAUSE_NO_CROSSING   = 4'd6;
    localparam logic [3:0] CAUSE_PRBS_LOCK     = 4'd7;
    localparam logic [3:0] CAUSE_ALIGN         = 4'd8;

    // -------------------------------------------------------------------------
    // Training, in reference cycles where not stated
    // -------------------------------------------------------------------------

    localparam int RESET_CYCLES       = 16;
    localparam int DIVIDER_CYCLES     = 16;    // divider reset held
    localparam int RESTART_CYCLES     = 64;    // after a divider restart
    localparam int SETTLE_CYCLES      = 16;    // after a code change
    localparam int OFFSET_WINDOW      = 16;    // word cycles: 64 samples a slicer
    localparam int PHASE_WINDOW       = 128;   // word cycles: 64 user words
    localparam int CROSSING_WINDOW    = 16;
    localparam int MODAL_WINDOW       = 16;    // word cycles: 64 samples a slicer
    localparam int MODAL_SETTLE       = 4;     // after a trim step alone
    localparam int READY_WINDOW       = 255;
    localparam int MIN_SWING_CODES    = 8;     // trim codes between the two level searches
    localparam int QUIET_BITS         = 4;     // quiet search, 8 codes either side of OFFSET's
    localparam int FIRST_BITS         = 5;     // code 0, 16 codes either side of the quiet level
    localparam int TRACK_BITS         = 2;     // later codes, from 2 below to 1 above the last
    localparam int DEAD_DEVIATION     = 16;    // eighth trim codes: an aggressor at or below is dead
    localparam int TIE_DEVIATION      = 0;     // smoothed sums: equal sums alone tie
    localparam int QUARTER_WEIGHT     = 13;    // 128ths of a quarter code a one: 40 ones a code at 1 mV rms
    localparam int QUARTER_SHIFT      = 7;
    localparam int UI_CODES_MIN       = 16;
    localparam int UI_CODES_TABLE     = 45;    // rx_clock_delay's typical table: 500 ps at 11.1 ps a code
    localparam int LOCK_CYCLES        = 64;
    localparam int ACKNOWLEDGE_TIMEOUT = 1024;
    localparam int MEASURE_TIMEOUT    = 1024;
    localparam int ALIGN_TIMEOUT      = 4096;
    localparam int TRANSMIT_TIMEOUT   = 512;   // every wait of the transmit half, under ACKNOWLEDGE_TIMEOUT
    localparam int MOVE_HOLD          = 3;     // divider reset taken before a code jump
    localparam int LOCK_WORDS         = 16;    // error-free word-clock words before a checker locks
    localparam int ALIGN_MATCHES      = 8;     // user words in a row
    localparam int ALIGN_HOLD         = 4;     // user words after a slip

endpackage
