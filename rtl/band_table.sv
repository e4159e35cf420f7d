module band_table (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        abort,

    // start-up table
    input  logic        build_start,
    output logic        build_done,
    output logic [2:0]  band_request,
    output logic [1:0]  preset_request,
    output logic        count_start,
    input  logic        count_ready,
    input  logic        count_done,
    input  logic [8:0]  count_value,

    // refreshed entry of the chosen band
    input  logic        refresh,
    input  logic [2:0]  refresh_band,
    input  logic [8:0]  refresh_mid,
    input  logic [8:0]  refresh_gain,
    input  logic        refresh_gain_low,

    // one band against one ratio
    input  logic [2:0]  query_band,
    input  logic [3:0]  query_ratio,
    output logic        query_in_window,
    output logic [15:0] query_log_high,
    output logic [15:0] query_log_low,

    // nearest band whose window holds a ratio
    input  logic        find_start,
    input  logic [3:0]  find_ratio,
    input  logic [2:0]  find_center,
    input  logic [1:0]  find_direction,
    output logic        find_done,
    output logic        find_found,
    output logic [2:0]  find_band
);
    localparam logic [1:0] PRESET_VLO       = 2'b01;
    localparam logic [1:0] PRESET_VMID      = 2'b10;
    localparam logic [1:0] PRESET_VHI       = 2'b11;
    localparam int         PRESET_SETTLE    = 10;
    localparam logic [8:0] COUNT_900_MHZ    = 9'd96;
    localparam logic [1:0] FIND_NEAREST     = 2'd0;
    localparam logic [1:0] FIND_FASTER      = 2'd1;
    localparam logic [1:0] FIND_SLOWER      = 2'd2;

    // table
    logic [8:0]  count_mid  [8];
    logic [8:0]  count_gain [8];
    logic [15:0] log_mid    [8];
    logic [15:0] log_gain   [8];
    logic [7:0]  gain_low;
    logic [7:0]  valid;

    // a band with a zero count never oscillated or never divided
    always_comb
        for (int entry = 0; entry < 8; entry++)
            valid[entry] = count_mid[entry] != 9'd0 && count_gain[entry] != 9'd0;

    // log2 of the target's 64-cycle count, 32 N / 3, in 4.12
    function automatic logic [15:0] target_log(input logic [3:0] loop_ratio);
        case (loop_ratio)
            4'd6:    target_log = 16'd24576;
            4'd7:    target_log = 16'd25487;
            4'd8:    target_log = 16'd26276;
            4'd9:    target_log = 16'd26972;
            4'd10:   target_log = 16'd27595;
            4'd11:   target_log = 16'd28158;
            default: target_log = 16'd28672;
        endcase
    endfunction

    // The predicted vctrl is Vmid + 0.3 V ln(T / Cmid) / ln(Cgain / Cmid), so it lies in 0.75 to 1.25 V when
    // 6 |log T - log Cmid| <= 5 |log Cgain - log Cmid|.
    function automatic logic in_window(input logic [15:0] mid, input logic [15:0] gain, input logic [15:0] target);
        logic [15:0] target_span;
        logic [15:0] gain_span;
        target_span = target > mid ? target - mid : mid - target;
        gain_span   = gain > mid ? gain - mid : mid - gain;
        in_window   = 19'(target_span) * 19'd6 <= 19'(gain_span) * 19'd5;
    endfunction

    // build sequence
    typedef enum logic [1:0] {BUILD_IDLE, BUILD_SETTLE, BUILD_COUNT} build_state_t;

    build_state_t build_state;
    logic [3:0]   settle;
    logic         gain_phase;
    logic [8:0]   held_mid;
    logic         held_gain_low;

    logic         store;
    logic [2:0]   store_band;
    logic [8:0]   store_mid;
    logic [8:0]   store_gain;
    logic         store_gain_low;
    logic [15:0]  store_log_mid;
    logic [15:0]  store_log_gain;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            build_state    <= BUILD_IDLE;
            build_done     <= 1'b0;
            band_request   <= 3'd0;
            preset_request <= PRESET_VMID;
            count_start    <= 1'b0;
            settle         <= 4'd0;
            gain_phase     <= 1'b0;
            held_mid       <= 9'd0;
            held_gain_low  <= 1'b0;
        end else begin
            build_done  <= 1'b0;
            count_start <= 1'b0;
            if (abort) begin
                build_state <= BUILD_IDLE;
            end else
                case (build_state)
                    BUILD_IDLE:
                        if (build_start) begin
                            band_request   <= 3'd0;
                            preset_request <= PRESET_VMID;
                            gain_phase     <= 1'b0;
                            settle         <= 4'(PRESET_SETTLE);
                            build_state    <= BUILD_SETTLE;
                        end
                    BUILD_SETTLE:
                        if (settle != 4'd0) begin
                            settle <= settle - 4'd1;
                        end else if (count_ready) begin
                            count_start <= 1'b1;
                            build_state <= BUILD_COUNT;
                        end
                    BUILD_COUNT:
                        if (count_done) begin
                            settle      <= 4'(PRESET_SETTLE);
                            build_state <= BUILD_SETTLE;
                            if (!gain_phase) begin
                                held_mid       <= count_value;
                                held_gain_low  <= count_value > COUNT_900_MHZ;
                                preset_request <= count_value > COUNT_900_MHZ ? PRESET_VLO : PRESET_VHI;
                                gain_phase     <= 1'b1;
                            end else if (band_request == 3'd7) begin
                                preset_request <= PRESET_VMID;
                                build_done     <= 1'b1;
                                build_state    <= BUILD_IDLE;
                            end else begin
                                band_request   <= band_request + 3'd1;
                                preset_request <= PRESET_VMID;
                                gain_phase     <= 1'b0;
                            end
                        end
                    default: build_state <= BUILD_IDLE;
                endcase
        end

    // storage, from the build or from a search's fresh counts
    always_comb begin
        store          = refresh;
        store_band     = refresh_band;
        store_mid      = refresh_mid;
        store_gain     = refresh_gain;
        store_gain_low = refresh_gain_low;
        if (build_state == BUILD_COUNT && gain_phase && count_done && !abort) begin
            store          = 1'b1;
            store_band     = band_request;
            store_mid      = held_mid;
            store_gain     = count_value;
            store_gain_low = held_gain_low;
        end
    end

    log2_count mid_log (.count(store_mid), .log2(store_log_mid));
    log2_count gain_log (.count(store_gain), .log2(store_log_gain));

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            for (int entry = 0; entry < 8; entry++) begin
                count_mid[entry]  <= 9'd0;
                count_gain[entry] <= 9'd0;
                log_mid[entry]    <= 16'd0;
                log_gain[entry]   <= 16'd0;
            end
            gain_low <= 8'd0;
        end else if (store) begin
            for (int entry = 0; entry < 8; entry++)
                if (store_band == 3'(entry)) begin
                    count_mid[entry]  <= store_mid;
                    count_gain[entry] <= store_gain;
                    log_mid[entry]    <= store_log_mid;
                    log_gain[entry]   <= store_log_gain;
                    gain_low[entry]   <= store_gain_low;
                end
        end

    // query
    always_comb begin
        query_in_window = valid[query_band] &&
                          in_window(log_mid[query_band], log_gain[query_band], target_log(query_ratio));
        query_log_high  = gain_low[query_band] ? log_mid[query_band] : log_gain[query_band];
        query_log_low   = gain_low[query_band] ? log_gain[query_band] : log_mid[query_band];
    end

    // find: one band a cycle, keeping the candidate nearest the centre
    logic       finding;
    logic [2:0] find_index;
    logic [3:0] held_ratio;
    logic [2:0] held_center;
    logic [1:0] held_direction;
    logic [2:0] distance;
    logic [2:0] best_distance;
    logic       candidate;

    always_comb begin
        distance  = find_index > held_center ? find_index - held_center : held_center - find_index;
        candidate = valid[find_index] &&
                    in_window(log_mid[find_index], log_gain[find_index], target_log(held_ratio));
        if (held_direction == FIND_FASTER && find_index >= held_center) candidate = 1'b0;
        if (held_direction == FIND_SLOWER && find_index <= held_center) candidate = 1'b0;
        if (find_found && distance >= best_distance) candidate = 1'b0;
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            finding        <= 1'b0;
            find_index     <= 3'd0;
            held_ratio     <= 4'd6;
            held_center    <= 3'd0;
            held_direction <= FIND_NEAREST;
            best_distance  <= 3'd0;
            find_found     <= 1'b0;
            find_band      <= 3'd0;
            find_done      <= 1'b0;
        end else begin
            find_done <= 1'b0;
            if (abort) begin
                finding <= 1'b0;
            end else if (find_start) begin
                finding        <= 1'b1;
                find_index     <= 3'd0;
                held_ratio     <= find_ratio;
                held_center    <= find_center;
                held_direction <= find_direction;
                find_found     <= 1'b0;
            end else if (finding) begin
                if (candidate) begin
                    find_found    <= 1'b1;
                    find_band     <= find_index;
                    best_distance <= distance;
                end
                if (find_index == 3'd7) begin
                    finding   <= 1'b0;
                    find_done <= 1'b1;
                end else begin
                    find_index <= find_index + 3'd1;
                end
            end
        end
endmodule
