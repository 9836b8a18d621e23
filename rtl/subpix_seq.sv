`timescale 1ns / 1ps

module subpix_seq #(
    parameter int SETTLE_WAIT = 3000,
    parameter int LONG_WAIT = 9000,
    parameter int SHORT_WAIT = 16,
    parameter int READ_GAP = 3
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       nine_reads,
    input  logic       disc,
    output logic [4:0] trim,
    output logic       cal,
    output logic       settle,
    output logic       done
);

    // LONG_WAIT counts from reset and includes the settle phase
    localparam int REST_WAIT = LONG_WAIT - SETTLE_WAIT;
    localparam int LONGEST_WAIT = (SETTLE_WAIT > REST_WAIT) ? SETTLE_WAIT : REST_WAIT;
    localparam int LONGEST = (LONGEST_WAIT > SHORT_WAIT)
        ? ((LONGEST_WAIT > READ_GAP) ? LONGEST_WAIT : READ_GAP)
        : ((SHORT_WAIT > READ_GAP) ? SHORT_WAIT : READ_GAP);
    localparam int COUNT_BITS = (LONGEST > 2) ? $clog2(LONGEST) : 1;
    localparam logic SETTLES = (SETTLE_WAIT > 0);

    typedef enum logic [1:0] {
        SETTLING,
        WAITING,
        SEARCHING,
        IDLE
    } state_t;

    state_t state;
    logic [COUNT_BITS-1:0] count;
    logic [2:0] bit_index;
    logic [3:0] reads;
    logic [3:0] highs;
    logic nine;
    logic disc_meta, disc_sync;
    logic start_meta, start_sync, start_last;

    // disc and start synchronisers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            disc_meta <= 1'b0;
            disc_sync <= 1'b0;
            start_meta <= 1'b0;
            start_sync <= 1'b0;
        end else begin
            disc_meta <= disc;
            disc_sync <= disc_meta;
            start_meta <= start;
            start_sync <= start_meta;
        end
    end

    // decision of the current bit
    logic [3:0] highs_now;
    logic last_read, drop;
    logic [4:0] bit_mask, kept;

    assign highs_now = highs + {3'b000, disc_sync};
    assign last_read = nine ? (reads == 4'd8) : 1'b1;
    assign drop = nine ? (highs_now >= 4'd5) : (highs_now >= 4'd1);
    assign bit_mask = 5'b00001 << bit_index;
    assign kept = drop ? (trim & ~bit_mask) : trim;

    // only a rising start in idle counts, so a request during the long count or a search is lost
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= SETTLES ? SETTLING : WAITING;
            count <= SETTLES ? COUNT_BITS'(SETTLE_WAIT - 1) : COUNT_BITS'(LONG_WAIT - 1);
            bit_index <= 3'd4;
            reads <= '0;
            highs <= '0;
            nine <= 1'b0;
            start_last <= 1'b0;
            trim <= 5'b10000;
            cal <= 1'b0;
            settle <= SETTLES;
            done <= 1'b0;
        end else begin
            start_last <= start_sync;

            case (state)
                IDLE: begin
                    if (start_sync && !start_last) begin
                        state <= WAITING;
                        count <= COUNT_BITS'(SHORT_WAIT - 1);
                        cal <= 1'b1;
                        done <= 1'b0;
                    end
                end

                // cal rises on the first clock after reset, so the untrimmed threshold is vth in reset
                SETTLING: begin
                    cal <= 1'b1;
                    if (count == '0) begin
                        state <= WAITING;
                        count <= COUNT_BITS'(REST_WAIT - 1);
                        settle <= 1'b0;
                    end else begin
                        count <= count - 1'b1;
                    end
                end

                WAITING: begin
                    cal <= 1'b1;
                    if (count == '0) begin
                        state <= SEARCHING;
                        count <= COUNT_BITS'(READ_GAP - 1);
                        bit_index <= 3'd4;
                        reads <= '0;
                        highs <= '0;
                        nine <= nine_reads;
                        trim <= 5'b10000;
                    end else begin
                        count <= count - 1'b1;
                    end
                end

                SEARCHING: begin
                    if (count != '0) begin
                        count <= count - 1'b1;
                    end else if (!last_read) begin
                        count <= COUNT_BITS'(READ_GAP - 1);
                        reads <= reads + 1'b1;
                        highs <= highs_now;
                    end else begin
                        reads <= '0;
                        highs <= '0;
                        if (bit_index == 3'd0) begin
                            state <= IDLE;
                            trim <= kept;
                            cal <= 1'b0;
                            done <= 1'b1;
                        end else begin
                            count <= COUNT_BITS'(READ_GAP - 1);
                            bit_index <= bit_index - 1'b1;
                            trim <= kept | (bit_mask >> 1);
                        end
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
