// the logic's own log2 and gain trim on two given counts, for the model's bandwidth figures
module trim_probe (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [8:0] count_high,
    input  logic [8:0] count_low,
    output logic       done,
    output logic [4:0] code
);
    logic [15:0] log_high;
    logic [15:0] log_low;

    log2_count high_log (
        .count (count_high),
        .log2  (log_high)
    );

    log2_count low_log (
        .count (count_low),
        .log2  (log_low)
    );

    gain_trim trim (
        .clk      (clk),
        .rst_n    (rst_n),
        .abort    (1'b0),
        .start    (start),
        .log_high (log_high),
        .log_low  (log_low),
        .done     (done),
        .code     (code)
    );
endmodule
