`timescale 1ns / 1ps

module sinc3_tb;

    localparam int WIDTH = 22;
    localparam int SHOWN = 20;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic bitstream = 1'b0;
    logic [WIDTH-1:0] data;
    logic valid;

    sinc3 dut (.clk, .rst_n, .bitstream, .data, .valid);

    // 2.56 MHz
    always #195.3125 clk = !clk;

    string stimulus_path, expected_path, line, extra;
    integer stimulus, expected;
    integer clock, fields, failures, words;
    integer level, bit_level;
    integer next_clock, next_word;

    task automatic fail(input string message);
        failures++;
        if (failures <= SHOWN) $display("clock %0d: %s", clock, message);
    endtask

    function automatic bit known(input integer value, input integer limit);
        return !$isunknown(value) && value >= 0 && value < limit;
    endfunction

    // next expected word, or next_clock = -1 past the last
    task automatic read_expected();
        integer previous;
        previous = next_clock;
        if (!$fgets(line, expected)) begin
            next_clock = -1;
        end else begin
            fields = $sscanf(line, "%d %d %s", next_clock, next_word, extra);
            if (fields != 2 || !known(next_clock, 2 ** 30) || next_clock <= previous || !known(next_word, 2 ** WIDTH))
                $fatal(1, "%s: garbled line after clock %0d", expected_path, previous);
        end
    endtask

    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus_path) || !$value$plusargs("expected=%s", expected_path))
            $fatal(1, "usage: vvp sinc3_tb.vvp +stimulus=FILE +expected=FILE");
        stimulus = $fopen(stimulus_path, "r");
        if (stimulus == 0) $fatal(1, "%s: cannot open", stimulus_path);
        expected = $fopen(expected_path, "r");
        if (expected == 0) $fatal(1, "%s: cannot open", expected_path);

        failures = 0;
        words = 0;
        clock = 0;
        next_clock = -1;
        read_expected();

        forever begin
            if (!$fgets(line, stimulus)) break;
            fields = $sscanf(line, "%d %d %s", level, bit_level, extra);
            if (fields != 2 || !known(level, 2) || !known(bit_level, 2))
                $fatal(1, "%s: garbled line at clock %0d", stimulus_path, clock);

            // inputs change on the falling edge, outputs are read just after the rising one
            @(negedge clk);
            rst_n = level[0];
            bitstream = bit_level[0];
            @(posedge clk);
            #1;

            if (valid !== 1'b0 && valid !== 1'b1) begin
                fail("valid is unknown");
                if (next_clock == clock) read_expected();
            end else if (valid) begin
                if (next_clock == clock) begin
                    words++;
                    if (data !== next_word[WIDTH-1:0])
                        fail($sformatf("data %0d, expected %0d", data, next_word));
                    read_expected();
                end else begin
                    fail("valid with no word expected");
                end
            end else if (next_clock == clock) begin
                fail($sformatf("no valid, expected %0d", next_word));
                read_expected();
            end
            clock++;
        end

        // words expected past the end of the stimulus
        while (next_clock != -1) begin
            fail($sformatf("no clock %0d in the stimulus for its word", next_clock));
            read_expected();
        end

        $display("clocks = %0d", clock);
        $display("words = %0d", words);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
