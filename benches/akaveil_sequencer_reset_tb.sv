// akaveil sequencer reset test

`timescale 1ns/1ps

module akaveil_sequencer_reset_tb #(
    parameter int WAKE_CYCLES = 37,
    parameter int PRE_CYCLES  = 3,
    parameter int EVAL_CYCLES = 8
);

    localparam int RESET_CYCLES = 4;
    localparam int IDLE_CYCLES = 8;
    localparam real PERIOD_NS = 10.0;

    logic         clk = 1'b0;
    logic         rst_n;
    logic         start;
    logic [15:0]  column_bits;
    logic         en;
    logic [15:0]  row;
    logic         pre;
    logic         strobe;
    logic [255:0] key;
    logic         done;

    akaveil_sequencer #(
        .WAKE_CYCLES (WAKE_CYCLES),
        .PRE_CYCLES  (PRE_CYCLES),
        .EVAL_CYCLES (EVAL_CYCLES)
    ) sequencer (.*);

    always #(PERIOD_NS / 2) clk = ~clk;

    // Count unknown output bits
    function automatic int unknown_bits();
        logic [275:0] outputs;
        int count = 0;

        outputs = {en, row, pre, strobe, key, done};
        foreach (outputs[i]) begin
            if ($isunknown(outputs[i])) begin
                count++;
            end
        end
        return count;
    endfunction

    // The figure is the number of unknown output bits, summed over every check
    int unknowns = 0;
    int checks = 0;

    task automatic check(input string when);
        int found;

        found = unknown_bits();
        checks++;
        if (found > 0) begin
            unknowns += found;
            $display("sequencer_reset_tb: %0d output bits unknown %s", found, when);
        end
    endtask

    initial begin
        int cycle;

        // Drive the inputs with reset left unknown for the first edge
        // Start is held high through reset, because reset must win over it.
        start = 1'b1;
        column_bits = 16'hA5C3;
        @(posedge clk);
        $display("sequencer_reset_tb: %0d output bits unknown before reset", unknown_bits());

        // Assert reset between edges and check every cycle
        #(PERIOD_NS / 4);
        rst_n = 1'b0;
        #1;
        check("just after reset is asserted");
        for (cycle = 1; cycle <= RESET_CYCLES; cycle++) begin
            @(negedge clk);
            column_bits = ~column_bits;
            check($sformatf("in reset cycle %0d", cycle));
        end

        // Release reset with start low and stay idle
        start = 1'b0;
        rst_n = 1'b1;
        #1;
        check("just after reset is released");
        for (cycle = 1; cycle <= IDLE_CYCLES; cycle++) begin
            @(negedge clk);
            column_bits = column_bits + 16'h1111;
            check($sformatf("in idle cycle %0d after reset", cycle));
        end

        $display("sequencer_reset_tb: %0d checks", checks);
        $display("sequencer_reset_unknowns %0d", unknowns);
        $finish;
    end

endmodule
