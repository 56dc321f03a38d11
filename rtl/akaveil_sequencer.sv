// akaveil read sequencer

`timescale 1ns/1ps

module akaveil_sequencer #(
    parameter int WAKE_CYCLES = 37,
    parameter int PRE_CYCLES  = 3,
    parameter int EVAL_CYCLES = 8
) (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         start,
    input  logic [15:0]  column_bits,
    output logic         en,
    output logic [15:0]  row,
    output logic         pre,
    output logic         strobe,
    output logic [255:0] key,
    output logic         done
);

    localparam int WAIT_BITS = (WAKE_CYCLES > 1) ? $clog2(WAKE_CYCLES) : 1;

    // Row phases: precharge, evaluation, strobe, capture
    localparam int STROBE_PHASE = PRE_CYCLES + EVAL_CYCLES;
    localparam int CAPTURE_PHASE = STROBE_PHASE + 1;
    localparam int PHASE_BITS = $clog2(CAPTURE_PHASE + 1);

    typedef enum logic [1:0] {
        IDLE,
        WAKE,
        SCAN,
        FINISH
    } state_t;

    state_t               state;
    logic [WAIT_BITS-1:0] wait_count;
    logic [3:0]           row_index;
    logic [PHASE_BITS-1:0] phase;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            wait_count <= '0;
            row_index  <= '0;
            phase      <= '0;
            en         <= 1'b0;
            row        <= '0;
            pre        <= 1'b0;
            strobe     <= 1'b0;
            key        <= '0;
            done       <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (start) begin
                        // Keep PRE high through the wait, so that row 0 starts from charged READ and VMIDL lines
                        en        <= 1'b1;
                        pre       <= 1'b1;
                        done      <= 1'b0;
                        row_index <= '0;
                        phase     <= '0;
                        // Skip the wait state when no wake cycles are asked for
                        if (WAKE_CYCLES == 0) begin
                            state <= SCAN;
                        end else begin
                            state      <= WAKE;
                            wait_count <= WAIT_BITS'(WAKE_CYCLES - 1);
                        end
                    end
                end

                WAKE: begin
                    if (wait_count == '0) begin
                        state <= SCAN;
                    end else begin
                        wait_count <= wait_count - 1'b1;
                    end
                end

                SCAN: begin
                    phase <= phase + 1'b1;

                    // Precharge with every row off, then select the row as PRE falls
                    // A row selected during the precharge drove the shared VMID through
                    // all 16 read lines, and at ss_cold pulled it down by up to 240 mV.
                    if (phase == '0) begin
                        pre <= 1'b1;
                    end

                    if (phase == PHASE_BITS'(PRE_CYCLES)) begin
                        pre <= 1'b0;
                        row <= 16'(1) << row_index;
                    end

                    if (phase == PHASE_BITS'(STROBE_PHASE)) begin
                        strobe <= 1'b1;
                    end

                    if (phase == PHASE_BITS'(CAPTURE_PHASE)) begin
                        key[16*row_index +: 16] <= column_bits;
                        strobe    <= 1'b0;
                        row       <= '0;
                        phase     <= '0;
                        row_index <= row_index + 1'b1;
                        if (row_index == 4'd15) begin
                            state <= FINISH;
                        end
                    end
                end

                FINISH: begin
                    en    <= 1'b0;
                    done  <= 1'b1;
                    state <= IDLE;
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
