module gain_trim (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        abort,
    input  logic        start,
    input  logic [15:0] log_high,
    input  logic [15:0] log_low,
    output logic        done,
    output logic [4:0]  code
);
    // the code is round(5.569 / ln(Ca / Cb)) with Ca counted at the higher preset; with x = log2(Ca / Cb) in
    // 4.12 fixed point it is the largest c for which x (4 c - 2) <= 4 (5.569 / ln 2) 4096. Over every pair of
    // counts from 40 to 260 the Icarus trim test found 30 of 48841 codes one off that rounding and none further.
    localparam logic [21:0] QUADRUPLE_CONSTANT = 22'd131635;
    localparam logic [4:0]  CODE_MIN           = 5'd1;
    localparam logic [4:0]  CODE_MAX           = 5'd31;

    logic        running;
    logic [2:0]  bit_index;
    logic [15:0] difference;
    logic [4:0]  trial;
    logic [6:0]  weight;
    logic [21:0] product;

    assign trial   = code | (5'd1 << bit_index);
    assign weight  = {trial, 2'b00} - 7'd2;
    assign product = 22'(difference) * 22'(weight);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            running    <= 1'b0;
            bit_index  <= 3'd0;
            difference <= 16'd0;
            code       <= 5'd0;
            done       <= 1'b0;
        end else begin
            done <= 1'b0;
            if (abort) begin
                running <= 1'b0;
            end else if (start) begin
                if (log_high > log_low) begin
                    running    <= 1'b1;
                    bit_index  <= 3'd4;
                    difference <= log_high - log_low;
                    code       <= 5'd0;
                end else begin
                    code <= CODE_MAX;
                    done <= 1'b1;
                end
            end else if (running) begin
                if (product <= QUADRUPLE_CONSTANT) code <= trial;
                if (bit_index == 3'd0) begin
                    running <= 1'b0;
                    done    <= 1'b1;
                    if (product > QUADRUPLE_CONSTANT && code == 5'd0) code <= CODE_MIN;
                end else begin
                    bit_index <= bit_index - 3'd1;
                end
            end
        end
endmodule
