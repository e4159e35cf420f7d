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

    // one band against one ratio
    input  logic [2:0]  query_band,
    input  logic [3:0]  query_ratio,
    output logic        query_in_window,
    output logic [8:0]  query_difference,

    // accepted band nearest Vmid for a ratio, in any direction, faster or slower than find_center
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
    localparam logic [8:0] SPLIT_COUNT      = 9'd99;
    localparam logic [1:0] FIND_ANY         = 2'd0;
    localparam logic [1:0] FIND_FASTER      = 2'd1;
    localparam logic [1:0] FIND_SLOWER      = 2'd2;

    // table
    logic [8:0]  count_mid  [8];
    logic [8:0]  count_gain [8];
    logic [7:0]  valid;

    // a band with a zero count never oscillated or never divided
    always_comb
        for (int entry = 0; entry < 8; entry++)
            valid[entry] = count_mid[entry] != 9'd0 && count_gain[entry] != 9'd0;

    // The ring is close to linear in vctrl, so a band's predicted lock vctrl for a target count T = 32 N / 3 is
    // Vmid + 0.3 V (T - Cmid) / S with S = |Cgain - Cmid|. Each guard edge sits inside the window by the shift
    // that a ring faster or slower by 1 + lambda moves the lock point, so the guard holds T (1 + lambda) - Cmid <= S
    // and Cmid - T (1 - lambda) <= S, here times 3 and times lambda's denominator.
    localparam int DRIFT_NUMERATOR   = 2;
    localparam int DRIFT_DENOMINATOR = 25;

    function automatic logic in_window(input logic [8:0] mid, input logic [8:0] gain, input logic [3:0] loop_ratio);
        logic [17:0] target;
        logic [17:0] mid_scaled;
        logic [17:0] span_scaled;
        logic [8:0]  gain_span;
        gain_span   = gain > mid ? gain - mid : mid - gain;
        target      = 18'(loop_ratio) * 18'd32;
        mid_scaled  = 18'(mid) * 18'(3 * DRIFT_DENOMINATOR);
        span_scaled = 18'(gain_span) * 18'(3 * DRIFT_DENOMINATOR);
        in_window   = target * 18'(DRIFT_DENOMINATOR + DRIFT_NUMERATOR) <= mid_scaled + span_scaled &&
                      mid_scaled <= span_scaled + target * 18'(DRIFT_DENOMINATOR - DRIFT_NUMERATOR);
    endfunction

    // distance of the predicted vctrl from Vmid, |32 N - 3 Cmid| over S, kept as its two parts
    function automatic logic [10:0] centre_offset(input logic [8:0] mid, input logic [3:0] loop_ratio);
        logic [10:0] target3;
        logic [10:0] mid3;
        target3       = 11'(loop_ratio) * 11'd32;
        mid3          = 11'(mid) * 11'd3;
        centre_offset = target3 > mid3 ? target3 - mid3 : mid3 - target3;
    endfunction

    // build sequence
    typedef enum logic [1:0] {BUILD_IDLE, BUILD_SETTLE, BUILD_COUNT} build_state_t;

    build_state_t build_state;
    logic [3:0]   settle;
    logic         gain_phase;
    logic [8:0]   held_mid;

    logic         store;
    logic [2:0]   store_band;
    logic [8:0]   store_mid;
    logic [8:0]   store_gain;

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
                                preset_request <= count_value > SPLIT_COUNT ? PRESET_VLO : PRESET_VHI;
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
        if (build_state == BUILD_COUNT && gain_phase && count_done && !abort) begin
            store          = 1'b1;
            store_band     = band_request;
            store_mid      = held_mid;
            store_gain     = count_value;
        end
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            for (int entry = 0; entry < 8; entry++) begin
                count_mid[entry]  <= 9'd0;
                count_gain[entry] <= 9'd0;
            end
        end else if (store) begin
            for (int entry = 0; entry < 8; entry++)
                if (store_band == 3'(entry)) begin
                    count_mid[entry]  <= store_mid;
                    count_gain[entry] <= store_gain;
                end
        end

    // query
    always_comb begin
        query_in_window  = valid[query_band] && in_window(count_mid[query_band], count_gain[query_band], query_ratio);
        query_difference = count_mid[query_band] > count_gain[query_band] ?
                           count_mid[query_band] - count_gain[query_band] : count_gain[query_band] - count_mid[query_band];
    end

    // find: one band a cycle, keeping the accepted band whose predicted vctrl lies nearest Vmid; a later band
    // must be strictly nearer, so a tie keeps the lower code
    logic        finding;
    logic [2:0]  find_index;
    logic [3:0]  held_ratio;
    logic [2:0]  held_center;
    logic [1:0]  held_direction;
    logic [10:0] offset;
    logic [8:0]  span;
    logic [10:0] best_offset;
    logic [8:0]  best_span;
    logic        candidate;

    always_comb begin
        offset    = centre_offset(count_mid[find_index], held_ratio);
        span      = count_mid[find_index] > count_gain[find_index] ? count_mid[find_index] - count_gain[find_index] :
                                                                     count_gain[find_index] - count_mid[find_index];
        candidate = valid[find_index] && in_window(count_mid[find_index], count_gain[find_index], held_ratio);
        if (held_direction == FIND_FASTER && find_index >= held_center) candidate = 1'b0;
        if (held_direction == FIND_SLOWER && find_index <= held_center) candidate = 1'b0;
        if (find_found && 20'(offset) * 20'(best_span) >= 20'(best_offset) * 20'(span)) candidate = 1'b0;
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            finding        <= 1'b0;
            find_index     <= 3'd0;
            held_ratio     <= 4'd6;
            held_center    <= 3'd0;
            held_direction <= FIND_ANY;
            best_offset    <= 11'd0;
            best_span      <= 9'd0;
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
                    find_found  <= 1'b1;
                    find_band   <= find_index;
                    best_offset <= offset;
                    best_span   <= span;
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
