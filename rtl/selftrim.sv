`timescale 1ns/1ps

// Self-trim controller of the filter's trim code, clocked by cal_clk.
module selftrim #(
    parameter int SETTLE = 12                 // tone periods of settling before each integration
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_en,
    input  logic [4:0] ch,
    input  logic       cmp,
    output logic       busy,
    output logic       tone,
    output logic       lo,
    output logic       int_rst,
    output logic       cmp_clk,
    output logic [3:0] trial,
    output logic [3:0] code,
    output logic       done,
    output logic       err
);

`include "selftrim_targets.svh"

    typedef enum logic [1:0] {IDLE, SETTLING, INTEGRATING, READING} state_t;

    // REGISTERS
    state_t     state, state_next;
    logic [1:0] enable_sync;                  // cal_en synchroniser
    logic       enable_last;
    logic [1:0] cmp_sync;                     // comparator synchroniser
    logic [1:0] phase, phase_next;            // cal_clk period within the tone period
    logic [5:0] periods, periods_next;
    logic [5:0] residue, residue_next;        // schedule accumulator, j * m mod N
    logic       quadrature, quadrature_next;  // current tone period demodulated on Q
    logic [1:0] bit_index, bit_index_next;
    logic       end_check, end_check_next;    // fifth decision at code 0 or 15
    logic [2:0] channel, channel_next;
    logic [3:0] shadow, shadow_next;
    logic [3:0] code_next;
    logic       busy_next, done_next, err_next, int_rst_next, cmp_clk_next;

    // DECODE
    logic       enable, start, boundary, thermometer, lags;
    logic       inverted;                     // entry's Q periods on the inverted LO
    logic [4:0] entry;
    logic [5:0] quad_count, length;
    logic [6:0] residue_sum;
    logic [5:0] residue_wrapped;
    logic [2:0] pins_high;
    logic [3:0] decided;

    assign enable      = enable_sync[1];
    assign start       = enable && !enable_last;
    assign boundary    = busy && phase == 2'd3;
    assign thermometer = (ch & (ch + 5'd1)) == 5'd0;
    assign pins_high   = {2'b0, ch[0]} + {2'b0, ch[1]} + {2'b0, ch[2]} + {2'b0, ch[3]} + {2'b0, ch[4]};
    assign lags        = cmp_sync[1];
    assign decided     = lags ? code & ~(4'b0001 << bit_index) : code;

    always_comb begin
        if (!end_check)
            entry = {1'b0, code};
        else if (code == 4'd15)
            entry = 5'd17;
        else
            entry = 5'd16;
        {inverted, quad_count, length} = target(channel, entry);
    end

    assign residue_sum     = {1'b0, residue} + {1'b0, quad_count};
    assign residue_wrapped = residue_sum >= {1'b0, length} ? 6'(residue_sum - {1'b0, length}) : 6'(residue_sum);

    // SEQUENCER
    always_comb begin
        state_next      = state;
        phase_next      = busy ? phase + 2'd1 : 2'd0;
        periods_next    = periods;
        residue_next    = residue;
        quadrature_next = quadrature;
        bit_index_next  = bit_index;
        end_check_next  = end_check;
        channel_next    = channel;
        shadow_next     = shadow;
        code_next       = code;
        busy_next       = busy;
        done_next       = done;
        err_next        = err;
        int_rst_next    = int_rst;
        cmp_clk_next    = cmp_clk;

        if (!busy) begin
            if (start) begin
                done_next = 1'b0;
                err_next  = !thermometer;
                if (thermometer) begin
                    state_next      = SETTLING;
                    periods_next    = '0;
                    quadrature_next = 1'b0;
                    bit_index_next  = 2'd3;
                    end_check_next  = 1'b0;
                    channel_next    = pins_high;
                    shadow_next     = code;
                    code_next       = 4'b1000;
                    busy_next       = 1'b1;
                    int_rst_next    = 1'b1;
                end
            end

        // abort
        end else if (!enable) begin
            state_next   = IDLE;
            code_next    = shadow;
            busy_next    = 1'b0;
            int_rst_next = 1'b0;
            cmp_clk_next = 1'b0;

        end else if (state == READING && phase == 2'd1) begin
            // The comparator regenerated on the rising edge, so the integrators can be released.
            cmp_clk_next = 1'b0;
            int_rst_next = 1'b1;

        end else if (boundary) begin
            case (state)
                SETTLING: begin
                    periods_next = periods + 6'd1;
                    if (periods == 6'(SETTLE - 1)) begin
                        state_next      = INTEGRATING;
                        periods_next    = '0;
                        int_rst_next    = 1'b0;
                        residue_next    = '0;
                        quadrature_next = quad_count >= length;
                    end
                end

                INTEGRATING: begin
                    periods_next = periods + 6'd1;
                    if (periods == length - 6'd1) begin
                        state_next      = READING;
                        quadrature_next = 1'b0;
                        cmp_clk_next    = 1'b1;
                    end else begin
                        // period j + 1 is Q when floor((j + 2) m / N) > floor((j + 1) m / N)
                        residue_next    = residue_wrapped;
                        quadrature_next = {1'b0, residue_next} + {1'b0, quad_count} >= {1'b0, length};
                    end
                end

                READING: begin
                    state_next   = SETTLING;
                    periods_next = '0;
                    if (end_check) begin
                        // past the outward target: still leading at 15, still lagging at 0
                        err_next     = code == 4'd15 ? !lags : lags;
                        state_next   = IDLE;
                        busy_next    = 1'b0;
                        done_next    = 1'b1;
                        int_rst_next = 1'b0;
                    end else if (bit_index != 2'd0) begin
                        code_next      = decided | (4'b0001 << (bit_index - 2'd1));
                        bit_index_next = bit_index - 2'd1;
                    end else begin
                        code_next = decided;
                        if (decided == 4'd0 || decided == 4'd15) begin
                            end_check_next = 1'b1;
                        end else begin
                            state_next   = IDLE;
                            busy_next    = 1'b0;
                            done_next    = 1'b1;
                            int_rst_next = 1'b0;
                        end
                    end
                end

                default: state_next = IDLE;
            endcase
        end

        if (!busy_next) begin
            phase_next      = 2'd0;
            quadrature_next = 1'b0;
        end
    end

    // FLOPS
    // The tone and LO leave flops clocked on the same edge so that the
    // detector's commutator stays aligned with the tone switch.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable_sync <= '0;
            enable_last <= 1'b0;
            cmp_sync    <= '0;
            state       <= IDLE;
            phase       <= '0;
            periods     <= '0;
            residue     <= '0;
            quadrature  <= 1'b0;
            bit_index   <= '0;
            end_check   <= 1'b0;
            channel     <= '0;
            shadow      <= '0;
            code        <= '0;
            busy        <= 1'b0;
            done        <= 1'b0;
            err         <= 1'b0;
            int_rst     <= 1'b0;
            cmp_clk     <= 1'b0;
            tone        <= 1'b0;
            lo          <= 1'b0;
            trial       <= '0;
        end else begin
            enable_sync <= {enable_sync[0], cal_en};
            enable_last <= enable;
            cmp_sync    <= {cmp_sync[0], cmp};
            state       <= state_next;
            phase       <= phase_next;
            periods     <= periods_next;
            residue     <= residue_next;
            quadrature  <= quadrature_next;
            bit_index   <= bit_index_next;
            end_check   <= end_check_next;
            channel     <= channel_next;
            shadow      <= shadow_next;
            code        <= code_next;
            busy        <= busy_next;
            done        <= done_next;
            err         <= err_next;
            int_rst     <= int_rst_next;
            cmp_clk     <= cmp_clk_next;
            tone        <= busy_next && !phase_next[1];
            lo          <= busy_next && (quadrature_next ? phase_next[1] ^ phase_next[0] ^ inverted : !phase_next[1]);
            trial       <= busy_next ? code_next : 4'd0;
        end
    end

endmodule


// One input and one output vector for ngspice's d_cosim. The XSPICE node list
// fills a vector from its leftmost bit, so the ranges ascend and index n is
// the subcircuit's nth pin.
module selftrim_cosim (
    input  logic [0:8]  pins_in,
    output logic [0:14] pins_out
);

    logic [4:0] ch;
    logic [3:0] trial, code;

    assign ch = {pins_in[7], pins_in[6], pins_in[5], pins_in[4], pins_in[3]};
    assign {pins_out[8], pins_out[7], pins_out[6], pins_out[5]}   = trial;
    assign {pins_out[12], pins_out[11], pins_out[10], pins_out[9]} = code;

    selftrim controller (
        .clk     (pins_in[0]),
        .rst_n   (pins_in[1]),
        .cal_en  (pins_in[2]),
        .ch      (ch),
        .cmp     (pins_in[8]),
        .busy    (pins_out[0]),
        .tone    (pins_out[1]),
        .lo      (pins_out[2]),
        .int_rst (pins_out[3]),
        .cmp_clk (pins_out[4]),
        .trial   (trial),
        .code    (code),
        .done    (pins_out[13]),
        .err     (pins_out[14])
    );

endmodule
