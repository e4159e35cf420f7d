// the logic's own gain trim on two given counts and a ratio, for the model's bandwidth figures
module trim_probe (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [3:0] ratio,
    input  logic [8:0] count_mid,
    input  logic [8:0] count_gain,
    output logic       done,
    output logic [4:0] code
);
    logic [8:0] difference;

    assign difference = count_mid > count_gain ? count_mid - count_gain : count_gain - count_mid;

    gain_trim trim (
        .clk        (clk),
        .rst_n      (rst_n),
        .abort      (1'b0),
        .start      (start),
        .ratio      (ratio),
        .difference (difference),
        .done       (done),
        .code       (code)
    );
endmodule
