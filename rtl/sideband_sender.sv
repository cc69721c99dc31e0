// =============================================================================
// sideband_sender.sv -- commands to the transmit half, two bits a handshake
// =============================================================================

module sideband_sender
    import lenmodo_pkg::*;
(
    input  logic       clock,
    input  logic       reset,
    input  logic       send_break,
    input  logic       send,
    input  logic [7:0] command,
    input  logic       acknowledge_seen,
    output logic       request,
    output logic [1:0] data,
    output logic       busy,
    output logic       done,
    output logic       timed_out
);

    localparam logic [2:0] IDLE = 3'd0, BREAK = 3'd1, SETUP = 3'd2, RAISED = 3'd3, LOWERED = 3'd4;

    logic [2:0]  phase;
    logic [1:0]  symbol;
    logic [7:0]  held;
    logic [10:0] count;

    assign busy = phase != IDLE;

    always_ff @(posedge clock or posedge reset) begin
        if (reset) begin
            phase     <= IDLE;
            symbol    <= '0;
            held      <= '0;
            count     <= '0;
            request   <= 1'b0;
            data      <= 2'b00;
            done      <= 1'b0;
            timed_out <= 1'b0;
        end else begin
            done      <= 1'b0;
            timed_out <= 1'b0;
            count     <= count + 11'd1;

            case (phase)
                IDLE: begin
                    count <= '0;
                    if (send_break) begin
                        data  <= 2'b11;
                        phase <= BREAK;
                    end else if (send) begin
                        held   <= command;
                        symbol <= '0;
                        data   <= command[7:6];
                        phase  <= SETUP;
                    end
                end

                BREAK: if (count == BREAK_CYCLES[10:0] - 11'd1) begin
                    data  <= 2'b00;
                    done  <= 1'b1;
                    phase <= IDLE;
                end

                // data settles two cycles ahead of the request
                SETUP: if (count == 11'd1) begin
                    request <= 1'b1;
                    count   <= '0;
                    phase   <= RAISED;
                end

                RAISED: begin
                    if (acknowledge_seen) begin
                        request <= 1'b0;
                        data    <= 2'b00;
                        count   <= '0;
                        phase   <= LOWERED;
                    end else if (count == ACKNOWLEDGE_TIMEOUT[10:0]) begin
                        request   <= 1'b0;
                        data      <= 2'b00;
                        timed_out <= 1'b1;
                        phase     <= IDLE;
                    end
                end

                default: begin
                    if (!acknowledge_seen) begin
                        count <= '0;
                        if (symbol == SYMBOLS[1:0] - 2'd1) begin
                            done  <= 1'b1;
                            phase <= IDLE;
                        end else begin
                            symbol <= symbol + 2'd1;
                            data   <= held[5 - 2*symbol -: 2];
                            phase  <= SETUP;
                        end
                    end else if (count == ACKNOWLEDGE_TIMEOUT[10:0]) begin
                        timed_out <= 1'b1;
                        phase     <= IDLE;
                    end
                end
            endcase
        end
    end

endmodule
