`timescale 1ns/1ps

module odira_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic [2:0] gain,
    input  logic [2:0] fine,
    output logic       bias_en,
    output logic       lo_en,
    output logic       core_en,
    output logic [6:0] blk,
    output logic [5:1] f,
    output logic       ready
);

    localparam int BIAS_CYCLES = 3;
    localparam int LO_CYCLES   = 2;
    localparam int CORE_CYCLES = 2;
    localparam int DOWN_CYCLES = 2;

    typedef enum logic [2:0] {
        OFF,
        FINE,
        BIAS,
        LO,
        CORE,
        ON,
        DOWN
    } state_t;

    logic       en_meta;
    logic       en_sync;
    logic [2:0] gain_q;
    logic [2:0] fine_q;
    state_t     state;
    state_t     state_next;
    logic [1:0] count;
    logic [1:0] count_next;
    logic       lo_next;
    logic       core_next;

    // en synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
        end else begin
            en_meta <= en;
            en_sync <= en_meta;
        end
    end

    // wake and shutdown steps
    always_comb begin
        state_next = state;
        count_next = count + 2'd1;
        case (state)
            OFF: begin
                count_next = '0;
                if (en_sync)
                    state_next = FINE;
            end
            // the fine enables lead bias_en by a cycle, so the v/i starts on its final degeneration
            FINE: begin
                count_next = '0;
                if (en_sync)
                    state_next = BIAS;
                else
                    state_next = OFF;
            end
            BIAS:
                if (count == 2'(BIAS_CYCLES - 1)) begin
                    state_next = LO;
                    count_next = '0;
                end
            LO:
                if (count == 2'(LO_CYCLES - 1)) begin
                    state_next = CORE;
                    count_next = '0;
                end
            CORE:
                if (count == 2'(CORE_CYCLES - 1)) begin
                    state_next = ON;
                    count_next = '0;
                end
            ON:
                count_next = '0;
            DOWN:
                if (count == 2'(DOWN_CYCLES - 1)) begin
                    state_next = OFF;
                    count_next = '0;
                end
            default: begin
                state_next = OFF;
                count_next = '0;
            end
        endcase

        // a shutdown, once started, always runs to the end
        if (!en_sync && state != OFF && state != FINE && state != DOWN) begin
            state_next = DOWN;
            count_next = '0;
        end
    end

    assign lo_next   = state_next == LO || state_next == CORE || state_next == ON;
    assign core_next = state_next == CORE || state_next == ON;

    // registered outputs
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state   <= OFF;
            count   <= '0;
            gain_q  <= '0;
            fine_q  <= '0;
            bias_en <= 1'b0;
            lo_en   <= 1'b0;
            core_en <= 1'b0;
            blk     <= '0;
            f       <= '0;
            ready   <= 1'b0;
        end else begin
            state  <= state_next;
            count  <= count_next;
            gain_q <= gain;
            fine_q <= fine;

            bias_en <= state_next != OFF && state_next != FINE;
            lo_en   <= lo_next || (state_next == DOWN && lo_en);
            core_en <= core_next;
            ready   <= state_next == ON;

            for (int k = 0; k < 7; k++)
                blk[k] <= core_next && gain_q > 3'(k);

            // thermometer, so that 6 and 7 give the five sections of 5
            for (int k = 1; k <= 5; k++)
                f[k] <= state_next != OFF && fine_q >= 3'(k);
        end
    end

endmodule
