// =============================================================================
// bus_crossing.sv -- four-phase handshake of a word between clocks
// =============================================================================

module bus_crossing #(
    parameter int WIDTH = 8
) (
    input  logic             source_clock,
    input  logic             source_reset,
    input  logic             send,
    input  logic             cancel,
    input  logic [WIDTH-1:0] source_data,
    output logic             busy,
    output logic             done,

    input  logic             destination_clock,
    input  logic             destination_reset,
    output logic [WIDTH-1:0] destination_data,
    output logic             valid
);

    localparam logic [1:0] IDLE = 2'd0, RAISED = 2'd1, LOWERED = 2'd2;

    logic [1:0]       phase;
    logic             request, acknowledge;
    logic             request_seen, acknowledge_seen;
    logic [WIDTH-1:0] held;

    // source
    sync_bits #(.WIDTH(1)) acknowledge_sync (
        .clock(source_clock), .reset(source_reset), .d(acknowledge), .q(acknowledge_seen));

    always_ff @(posedge source_clock or posedge source_reset) begin
        if (source_reset) begin
            phase   <= IDLE;
            request <= 1'b0;
            done    <= 1'b0;
            held    <= '0;
        end else begin
            done <= 1'b0;
            // a cancelled request waits for the destination to let go before the next
            if (cancel && phase == RAISED) begin
                request <= 1'b0;
                phase   <= LOWERED;
            end else case (phase)
                IDLE: if (send) begin
                    held    <= source_data;
                    request <= 1'b1;
                    phase   <= RAISED;
                end
                RAISED: if (acknowledge_seen) begin
                    request <= 1'b0;
                    phase   <= LOWERED;
                end
                default: if (!acknowledge_seen) begin
                    done  <= 1'b1;
                    phase <= IDLE;
                end
            endcase
        end
    end

    assign busy = phase != IDLE;

    // destination: a request still high after its own reset is taken again
    sync_bits #(.WIDTH(1)) request_sync (
        .clock(destination_clock), .reset(destination_reset), .d(request), .q(request_seen));

    always_ff @(posedge destination_clock or posedge destination_reset) begin
        if (destination_reset) begin
            acknowledge      <= 1'b0;
            valid            <= 1'b0;
            destination_data <= '0;
        end else begin
            valid       <= request_seen && !acknowledge;
            acknowledge <= request_seen;
            if (request_seen && !acknowledge) destination_data <= held;
        end
    end

endmodule
