module gain_trim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       abort,
    input  logic       start,
    input  logic [3:0] ratio,
    input  logic [8:0] difference,
    output logic       done,
    output logic [4:0] code
);
    // Icp = G 2N / K with K the chord of the two 64-cycle counts, 0.3 V apart, which is round(59.4 N / D) units
    // for a count difference D. The code is the largest c for which 5 D (2 c - 1) <= 594 N, found a bit a cycle.
    localparam logic [13:0] TWICE_CONSTANT = 14'd594;
    localparam logic [4:0]  CODE_MIN       = 5'd1;
    localparam logic [4:0]  CODE_MAX       = 5'd31;

    logic        running;
    logic [2:0]  bit_index;
    logic [8:0]  held_difference;
    logic [13:0] bound;
    logic [4:0]  trial;
    logic [5:0]  weight;
    logic [17:0] product;

    assign trial   = code | (5'd1 << bit_index);
    assign weight  = {trial, 1'b0} - 6'd1;
    assign product = 18'(held_difference) * 18'(weight) * 18'd5;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            running         <= 1'b0;
            bit_index       <= 3'd0;
            held_difference <= 9'd0;
            bound           <= 14'd0;
            code            <= 5'd0;
            done            <= 1'b0;
        end else begin
            done <= 1'b0;
            if (abort) begin
                running <= 1'b0;
            end else if (start) begin
                if (difference != 9'd0) begin
                    running         <= 1'b1;
                    bit_index       <= 3'd4;
                    held_difference <= difference;
                    bound           <= TWICE_CONSTANT * 14'(ratio);
                    code            <= 5'd0;
                end else begin
                    code <= CODE_MAX;
                    done <= 1'b1;
                end
            end else if (running) begin
                if (product <= 18'(bound)) code <= trial;
                if (bit_index == 3'd0) begin
                    running <= 1'b0;
                    done    <= 1'b1;
                    if (product > 18'(bound) && code == 5'd0) code <= CODE_MIN;
                end else begin
                    bit_index <= bit_index - 3'd1;
                end
            end
        end
endmodule
