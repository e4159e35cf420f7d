module band_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       abort,
    input  logic       start,
    input  logic [3:0] ratio,
    output logic       done,
    output logic [2:0] chosen_band,

    output logic [2:0] band_request,
    output logic [1:0] preset_request,
    output logic       count_start,
    output logic [6:0] count_window,
    input  logic       count_ready,
    input  logic       count_done,
    input  logic [8:0] count_value,

    output logic       refresh,
    output logic [8:0] refresh_mid,
    output logic [8:0] refresh_gain
);
    localparam logic [1:0] PRESET_VLO     = 2'b01;
    localparam logic [1:0] PRESET_VMID    = 2'b10;
    localparam logic [1:0] PRESET_VHI     = 2'b11;
    localparam int         PRESET_SETTLE  = 10;
    localparam int         BAND_SETTLE    = 2;
    localparam logic [6:0] PROBE_CYCLES   = 7'd32;
    localparam logic [6:0] GAIN_CYCLES    = 7'd64;
    localparam logic [8:0] SPLIT_COUNT    = 9'd99;

    typedef enum logic [2:0] {IDLE, SETTLE, PROBE, COUNT_MID, COUNT_GAIN} state_t;

    state_t     state;
    state_t     after_settle;
    logic [3:0] settle;
    logic [1:0] bit_index;
    logic [2:0] code;
    logic [3:0] held_ratio;

    // a band reaches the target when its 32-cycle count is at least 16 N / 3
    logic       probe_reaches;
    assign probe_reaches = 11'(count_value) * 11'd3 >= 11'(held_ratio) * 11'd16;

    assign chosen_band = code;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state            <= IDLE;
            after_settle     <= IDLE;
            settle           <= 4'd0;
            bit_index        <= 2'd0;
            code             <= 3'd0;
            held_ratio       <= 4'd6;
            band_request     <= 3'd0;
            preset_request   <= PRESET_VMID;
            count_start      <= 1'b0;
            count_window     <= PROBE_CYCLES;
            done             <= 1'b0;
            refresh          <= 1'b0;
            refresh_mid      <= 9'd0;
            refresh_gain     <= 9'd0;
        end else begin
            done        <= 1'b0;
            refresh     <= 1'b0;
            count_start <= 1'b0;
            if (abort) begin
                state <= IDLE;
            end else
                case (state)
                    IDLE:
                        if (start) begin
                            held_ratio     <= ratio;
                            code           <= 3'd0;
                            bit_index      <= 2'd2;
                            band_request   <= 3'b100;
                            preset_request <= PRESET_VMID;
                            settle         <= 4'(PRESET_SETTLE);
                            after_settle   <= PROBE;
                            state          <= SETTLE;
                        end
                    SETTLE:
                        if (settle != 4'd0) begin
                            settle <= settle - 4'd1;
                        end else if (count_ready) begin
                            count_start  <= 1'b1;
                            count_window <= after_settle == PROBE ? PROBE_CYCLES : GAIN_CYCLES;
                            state        <= after_settle;
                        end
                    PROBE:
                        if (count_done) begin
                            settle <= 4'(BAND_SETTLE);
                            state  <= SETTLE;
                            if (bit_index == 2'd0) begin
                                // code 000 is never probed, so the chosen band is always counted again at Vmid
                                if (probe_reaches) code <= band_request;
                                band_request <= probe_reaches ? band_request : code;
                                after_settle <= COUNT_MID;
                            end else begin
                                if (probe_reaches) code <= band_request;
                                band_request <= (probe_reaches ? band_request : code) | (3'd1 << (bit_index - 2'd1));
                                bit_index    <= bit_index - 2'd1;
                                after_settle <= PROBE;
                            end
                        end
                    COUNT_MID:
                        if (count_done) begin
                            refresh_mid      <= count_value;
                            preset_request   <= count_value > SPLIT_COUNT ? PRESET_VLO : PRESET_VHI;
                            settle           <= 4'(PRESET_SETTLE);
                            after_settle     <= COUNT_GAIN;
                            state            <= SETTLE;
                        end
                    COUNT_GAIN:
                        if (count_done) begin
                            refresh_gain   <= count_value;
                            refresh        <= 1'b1;
                            preset_request <= PRESET_VMID;
                            done           <= 1'b1;
                            state          <= IDLE;
                        end
                    default: state <= IDLE;
                endcase
        end
endmodule
