// akaveil sequencer testbench

`timescale 1ns/1ps

module akaveil_sequencer_tb #(
    parameter int WAKE_CYCLES = 37,
    parameter int PRE_CYCLES  = 3,
    parameter int EVAL_CYCLES = 8
);

    localparam int ROWS = 16;
    localparam int ROW_CYCLES = PRE_CYCLES + EVAL_CYCLES + 2;
    localparam int SCAN_CYCLES = ROWS * ROW_CYCLES;

    // Edges from the one that takes start to the one that raises done
    localparam int READ_CYCLES = WAKE_CYCLES + SCAN_CYCLES + 1;

    localparam int READS = 3;
    localparam int TIMEOUT_CYCLES = 2 * READ_CYCLES + 16;
    localparam int STRAY_START_CYCLE = 5;
    localparam int PRINTED_MISMATCHES = 20;
    localparam real PERIOD_NS = 10.0;

    int           failures = 0;
    int           cycle = 0;
    logic         clk = 1'b0;
    logic         rst_n;
    logic         start = 1'b0;
    logic [15:0]  column_bits = '0;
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

    // Row words of each read
    function automatic logic [15:0] row_word(input int read, input int row_number);
        logic [31:0] product;
        product = 32'(16 * read + row_number + 1) * 32'd2654435761;
        return product[31:16];
    endfunction

    function automatic logic [255:0] read_key(input int read);
        logic [255:0] word_list;
        for (int r = 0; r < ROWS; r++) begin
            word_list[16*r +: 16] = row_word(read, r);
        end
        return word_list;
    endfunction

    // Reference model
    // The model only counts edges since start was taken and derives every
    // output from that count, so it shares no state encoding with the RTL.
    bit           reading;
    bit           finished;
    int           elapsed;
    int           read_number;
    int           stored_row;
    logic [255:0] model_key;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reading     = 1'b0;
            finished    = 1'b0;
            elapsed     = 0;
            read_number = 0;
            model_key   = '0;
        end else if (reading) begin
            elapsed++;
            if (elapsed > WAKE_CYCLES && (elapsed - WAKE_CYCLES) % ROW_CYCLES == 0
                && elapsed - WAKE_CYCLES <= SCAN_CYCLES) begin
                stored_row = (elapsed - WAKE_CYCLES) / ROW_CYCLES - 1;
                model_key[16*stored_row +: 16] = row_word(read_number, stored_row);
            end
            if (elapsed == READ_CYCLES) begin
                reading  = 1'b0;
                finished = 1'b1;
            end
        end else if (start) begin
            reading  = 1'b1;
            finished = 1'b0;
            elapsed  = 0;
            read_number++;
        end
    end

    // Expected outputs
    logic        expected_en;
    logic        expected_pre;
    logic        expected_strobe;
    logic        expected_done;
    logic [15:0] expected_row;

    always_comb begin
        int scan;
        int r;
        int slot;

        expected_en     = 1'b0;
        expected_pre    = 1'b0;
        expected_strobe = 1'b0;
        expected_done   = finished;
        expected_row    = '0;
        scan = elapsed - WAKE_CYCLES;
        if (reading) begin
            expected_en = 1'b1;
            if (scan <= 0) begin
                expected_pre = 1'b1;
            end else begin
                r = (scan - 1) / ROW_CYCLES;
                slot = scan - r * ROW_CYCLES;
                expected_pre    = slot <= PRE_CYCLES;
                expected_strobe = slot == ROW_CYCLES - 1;
                // The row is selected from PRE's fall to the capture
                if (slot > PRE_CYCLES && slot < ROW_CYCLES) begin
                    expected_row = 16'(1) << r;
                end
            end
        end
    end

    // Column bits for the coming edge
    // The bits hold the row word only on the edge that should store it, and
    // differ from it on every other edge, so a store one edge off is caught.
    function automatic logic [15:0] next_column_bits();
        int coming;
        int scan;
        int r;
        int slot;

        if (!reading) begin
            return ~row_word(read_number + 1, 0) ^ 16'(cycle);
        end
        coming = elapsed + 1;
        scan = coming - WAKE_CYCLES;
        if (scan <= 0) begin
            return ~row_word(read_number, 0);
        end
        r = (scan - 1) / ROW_CYCLES;
        slot = scan - r * ROW_CYCLES;
        if (r >= ROWS) begin
            return ~row_word(read_number, ROWS - 1);
        end
        if (slot == ROW_CYCLES) begin
            return row_word(read_number, r);
        end
        return ~row_word(read_number, r) ^ 16'(slot);
    endfunction

    // Compare every cycle

    task automatic compare(input string name, input logic [255:0] found, input logic [255:0] expected);
        if (found !== expected) begin
            failures++;
            if (failures <= PRINTED_MISMATCHES) begin
                $display("sequencer_tb: cycle %0d, read %0d, edge %0d of the read: %s is %0h, model %0h",
                         cycle, read_number, elapsed, name, found, expected);
            end
        end
    endtask

    always @(negedge clk) begin
        if (rst_n === 1'b1) begin
            cycle++;
        end
        compare("en", 256'(en), 256'(expected_en));
        compare("pre", 256'(pre), 256'(expected_pre));
        compare("strobe", 256'(strobe), 256'(expected_strobe));
        compare("row", 256'(row), 256'(expected_row));
        compare("done", 256'(done), 256'(expected_done));
        compare("key", key, model_key);
        column_bits <= next_column_bits();
    end

    // Wait for done to rise, with a bound
    task automatic wait_for_done(input int read, output bit timed_out);
        int waited = 0;
        bit was_low = 1'b0;
        bit risen = 1'b0;

        while (!risen && waited < TIMEOUT_CYCLES) begin
            @(negedge clk);
            waited++;
            if (read == 2 && waited == STRAY_START_CYCLE) begin
                start = 1'b1;
            end else if (read == 2 && waited == STRAY_START_CYCLE + 1) begin
                start = 1'b0;
            end else if (read == 3 && waited == 2) begin
                start = 1'b0;
            end
            risen = done === 1'b1 && was_low;
            was_low = was_low || done !== 1'b1;
        end
        timed_out = !risen;
    endtask

    // Run the reads
    // Read 1 starts from idle, read 2 on the first edge after done with a
    // stray start pulse during the read, and read 3 with start held for three cycles.
    initial begin
        bit timed_out;

        timed_out = 1'b0;
        rst_n = 1'b0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (4) @(negedge clk);

        for (int read = 1; read <= READS && !timed_out; read++) begin
            $display("sequencer_tb: read %0d from cycle %0d", read, cycle);
            start = 1'b1;
            @(negedge clk);
            if (read != 3) begin
                start = 1'b0;
            end
            wait_for_done(read, timed_out);
            start = 1'b0;
            if (timed_out) begin
                failures++;
                $display("sequencer_tb: done did not rise within %0d cycles of read %0d", TIMEOUT_CYCLES, read);
            end else if (key !== read_key(read)) begin
                failures++;
                $display("sequencer_tb: key of read %0d is %h, column words %h", read, key, read_key(read));
            end
            if (read == 2) begin
                repeat (6) @(negedge clk);
            end
        end

        // Check that the key and done hold
        repeat (8) @(negedge clk);
        $display("sequencer_failures %0d", failures);
        $finish;
    end

endmodule
