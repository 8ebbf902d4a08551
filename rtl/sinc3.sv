module sinc3 #(
    parameter int unsigned DECIMATION_LOG2 = 7,
    parameter int unsigned WIDTH = 3 * DECIMATION_LOG2 + 1
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             bitstream,
    output logic [WIDTH-1:0] data,
    output logic             valid
);

    // every stage wraps modulo 2^WIDTH; the combs undo the wrap of the integrators, and full scale
    // (2^(WIDTH-1)) still fits, so WIDTH = 3 log2(R) + 1 is the least that works
    logic [WIDTH-1:0] integrator1, integrator2, integrator3;
    logic [WIDTH-1:0] comb1_delay, comb2_delay, comb3_delay;
    logic [WIDTH-1:0] sum3, comb1, comb2, comb3;
    logic [DECIMATION_LOG2-1:0] phase;

    // integrators at the modulator rate
    // the combs take the third sum as it is written, not a clock later, so that a word covers the bits up to
    // two clocks before its valid and the third word after reset is already a full window
    assign sum3 = integrator3 + integrator2;

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            integrator1 <= '0;
            integrator2 <= '0;
            integrator3 <= '0;
        end else begin
            integrator1 <= integrator1 + WIDTH'(bitstream);
            integrator2 <= integrator2 + integrator1;
            integrator3 <= sum3;
        end
    end

    // decimation phase
    always_ff @(posedge clk) begin
        if (!rst_n) phase <= '0;
        else phase <= phase + 1'b1;
    end

    // combs at the output rate
    assign comb1 = sum3 - comb1_delay;
    assign comb2 = comb1 - comb2_delay;
    assign comb3 = comb2 - comb3_delay;

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            comb1_delay <= '0;
            comb2_delay <= '0;
            comb3_delay <= '0;
            data <= '0;
            valid <= 1'b0;
        end else begin
            valid <= &phase;
            if (&phase) begin
                comb1_delay <= sum3;
                comb2_delay <= comb1;
                comb3_delay <= comb2;
                data <= comb3;
            end
        end
    end

endmodule
