module regs (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       write,
    input  logic [1:0] addr,
    input  logic [7:0] write_data,
    output logic [7:0] read_data,

    output logic       enable,
    output logic       band_override_enable,
    output logic       icp_override_enable,
    output logic [3:0] target_ratio,
    output logic [2:0] band_override,
    output logic [4:0] icp_override,
    output logic       refused,
    output logic       ratio_written,

    input  logic       locked,
    input  logic       cal_fail,
    input  logic       busy,
    input  logic       out_en,
    input  logic       pump_en,
    input  logic       bias_en,
    input  logic [2:0] band,
    input  logic [4:0] icp
);
    localparam logic [1:0] ADDR_CONTROL = 2'd0;
    localparam logic [1:0] ADDR_RATIO   = 2'd1;
    localparam logic [1:0] ADDR_BAND    = 2'd2;
    localparam logic [1:0] ADDR_ICP     = 2'd3;
    localparam logic [3:0] RATIO_MIN    = 4'd6;
    localparam logic [3:0] RATIO_MAX    = 4'd12;

    logic ratio_legal;
    assign ratio_legal = write_data[7:4] == 4'd0 && write_data[3:0] >= RATIO_MIN && write_data[3:0] <= RATIO_MAX;

    // writes
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            enable               <= 1'b0;
            band_override_enable <= 1'b0;
            icp_override_enable  <= 1'b0;
            target_ratio         <= RATIO_MIN;
            band_override        <= 3'd0;
            icp_override         <= 5'd0;
            refused              <= 1'b0;
            ratio_written        <= 1'b0;
        end else begin
            ratio_written <= 1'b0;
            if (write)
                case (addr)
                    ADDR_CONTROL: begin
                        enable               <= write_data[0];
                        band_override_enable <= write_data[1];
                        icp_override_enable  <= write_data[2];
                    end
                    ADDR_RATIO:
                        if (ratio_legal) begin
                            target_ratio  <= write_data[3:0];
                            refused       <= 1'b0;
                            ratio_written <= 1'b1;
                        end else begin
                            refused <= 1'b1;
                        end
                    ADDR_BAND: band_override <= write_data[2:0];
                    ADDR_ICP:  icp_override  <= write_data[4:0];
                endcase
        end

    // reads
    always_comb
        case (addr)
            ADDR_CONTROL: read_data = {5'd0, icp_override_enable, band_override_enable, enable};
            ADDR_RATIO:   read_data = {4'd0, target_ratio};
            ADDR_BAND:    read_data = {1'b0, bias_en, pump_en, out_en, busy, refused, cal_fail, locked};
            ADDR_ICP:     read_data = {band, icp};
        endcase
endmodule
