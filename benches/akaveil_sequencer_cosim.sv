// Sequencer wrapper for d_cosim

`timescale 1ns/1ps

module akaveil_sequencer_cosim #(
    parameter int WAKE_CYCLES = 37,
    parameter int PRE_CYCLES  = 3,
    parameter int EVAL_CYCLES = 8
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [15:0] column_bits,
    output logic        en,
    output logic [15:0] row,
    output logic        pre,
    output logic        strobe,
    output logic        done
);

    logic [255:0] key;

    akaveil_sequencer #(
        .WAKE_CYCLES (WAKE_CYCLES),
        .PRE_CYCLES  (PRE_CYCLES),
        .EVAL_CYCLES (EVAL_CYCLES)
    ) sequencer (.*);

    // Print the stored key once per read. The line opens with a newline,
    // because ngspice ends its progress lines with a bare carriage return.
    always @(posedge done) begin
        $display("\nsequencer_key 0x%h", key);
    end

endmodule
