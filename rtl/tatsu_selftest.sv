module tatsu_selftest (
    input  logic       CLK,
    input  logic       RESETN,
    input  logic       TEST,
    input  logic [1:0] HLEN,
    output logic       HOLD,
    output logic       RECORD
);

    // request and length, taken with the edge that starts the normal track
    logic       request;
    logic [1:0] length;

    always_ff @(posedge CLK or negedge RESETN) begin
        if (!RESETN) begin
            request <= 1'b0;
            length  <= 2'd0;
        end else begin
            request <= TEST;
            length  <= HLEN;
        end
    end

    // HOLD moves only on falling edges, while track is already off, so the
    // clock generator never sees a runt track phase
    typedef enum logic [1:0] {
        IDLE    = 2'd0,
        STRETCH = 2'd1,
        DONE    = 2'd2
    } state_t;

    state_t     state;
    logic [9:0] remaining;

    function automatic logic [9:0] last_cycle(input logic [1:0] code);
        case (code)
            2'd0:    return 10'd15;
            2'd1:    return 10'd63;
            2'd2:    return 10'd255;
            default: return 10'd1023;
        endcase
    endfunction

    always_ff @(negedge CLK or negedge RESETN) begin
        if (!RESETN) begin
            state     <= IDLE;
            remaining <= 10'd0;
            HOLD      <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (request) begin
                        state     <= STRETCH;
                        remaining <= last_cycle(length);
                        HOLD      <= 1'b1;
                    end
                end
                STRETCH: begin
                    if (remaining == 10'd0) begin
                        state <= DONE;
                        HOLD  <= 1'b0;
                    end else begin
                        remaining <= remaining - 10'd1;
                    end
                end
                // a request still standing from this test starts none
                default: begin
                    if (!request) state <= IDLE;
                end
            endcase
        end
    end

    // the held samples converted while HOLD is high form the record
    assign RECORD = HOLD;

endmodule
