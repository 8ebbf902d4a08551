`timescale 1ns / 1ps

module sinc3_reset_tb;

    localparam int WIDTH = 22;
    localparam int RESET_UNKNOWN = 4;
    localparam int RESET_TOGGLING = 4;
    localparam int RUN = 64 * 128;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic bitstream = 1'bx;
    logic [WIDTH-1:0] data;
    logic valid;

    sinc3 dut (.clk, .rst_n, .bitstream, .data, .valid);

    // 2.56 MHz
    always #195.3125 clk = !clk;

    integer seed = 7;
    integer clock = 0;
    integer unknowns = 0;
    integer words = 0;

    // outputs after every rising edge, from the first one in reset
    always @(posedge clk) begin
        #1;
        if ($isunknown({data, valid})) begin
            unknowns++;
            if (unknowns <= 20) $display("clock %0d: data %b valid %b", clock, data, valid);
        end
        if (valid === 1'b1) words++;
        clock++;
    end

    initial begin
        // the registers have no initial value, so the outputs must start unknown
        #1;
        if (!$isunknown(data) || !$isunknown(valid))
            $fatal(1, "outputs known before the first clock, so the test shows nothing");

        // reset with the bitstream unknown, then toggling
        repeat (RESET_UNKNOWN) @(negedge clk);
        repeat (RESET_TOGGLING) begin
            @(negedge clk);
            bitstream = bitstream !== 1'b1;
        end

        // release and run on a random bitstream
        @(negedge clk);
        rst_n = 1'b1;
        repeat (RUN) begin
            bitstream = $random(seed);
            @(negedge clk);
        end

        if (words == 0) $fatal(1, "no valid in %0d clocks after reset", RUN);
        $display("clocks = %0d", clock);
        $display("words = %0d", words);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
