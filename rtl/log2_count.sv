module log2_count (
    input  logic [8:0]  count,
    output logic [15:0] log2
);
    logic [3:0]  exponent;
    logic [7:0]  fraction;
    logic [11:0] mantissa;

    // 4.12 fixed point, and a zero count reads as zero
    always_comb begin
        exponent = 4'd0;
        for (int position = 1; position < 9; position++)
            if (count[position]) exponent = 4'(position);
        fraction = 8'(count << (4'd8 - exponent));
    end

    log2_mantissa table_lookup (
        .fraction(fraction),
        .mantissa(mantissa)
    );

    assign log2 = {exponent, mantissa};
endmodule
