`timescale 1ns / 1ps

module trim_tb;
    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [3:0]  trim_ratio = 4'd6;
    logic [8:0]  difference = 9'd0;
    logic        start = 1'b0;
    logic        done;
    logic [4:0]  code;

    // table port
    logic        refresh = 1'b0;
    logic [2:0]  refresh_band = 3'd0;
    logic [8:0]  refresh_mid = 9'd0;
    logic [8:0]  refresh_gain = 9'd0;
    logic [3:0]  query_ratio = 4'd6;
    logic        query_in_window;
    logic [8:0]  query_difference;

    // find port
    logic        find_start = 1'b0;
    logic [3:0]  find_ratio = 4'd6;
    logic [2:0]  find_center = 3'd0;
    logic [1:0]  find_direction = 2'd0;
    logic        find_done;
    logic        find_found;
    logic [2:0]  find_band;

    always #10 clk = !clk;

    gain_trim trim (
        .clk(clk), .rst_n(rst_n), .abort(1'b0), .start(start), .ratio(trim_ratio), .difference(difference),
        .done(done), .code(code)
    );

    band_table table_store (
        .clk(clk), .rst_n(rst_n), .abort(1'b0),
        .build_start(1'b0), .build_done(), .band_request(), .preset_request(), .count_start(),
        .count_ready(1'b0), .count_done(1'b0), .count_value(9'd0),
        .refresh(refresh), .refresh_band(refresh_band), .refresh_mid(refresh_mid), .refresh_gain(refresh_gain),
        .query_band(refresh_band), .query_ratio(query_ratio), .query_in_window(query_in_window),
        .query_difference(query_difference),
        .find_start(find_start), .find_ratio(find_ratio), .find_center(find_center), .find_direction(find_direction),
        .find_done(find_done), .find_found(find_found), .find_band(find_band)
    );

    integer failures = 0;
    integer checks = 0;
    integer window_checks = 0;
    integer window_near_edge = 0;
    integer find_checks = 0;
    integer find_hits = 0;
    integer seed = 20261223;

    // round(59.4 N / D) in integers, limited to 1 to 31
    function automatic integer expected_code(input integer loop_ratio, input integer count_difference);
        integer exact;
        if (count_difference == 0) return 31;
        exact = (594 * loop_ratio + 5 * count_difference) / (10 * count_difference);
        if (exact > 31) return 31;
        if (exact < 1) return 1;
        return exact;
    endfunction

    initial begin
        integer expected;
        real target;
        #25 rst_n = 1'b1;

        // every ratio against every count difference up to 300
        for (integer ratio_value = 6; ratio_value <= 12; ratio_value++)
            for (integer count_difference = 0; count_difference <= 300; count_difference++) begin
                @(negedge clk);
                trim_ratio = 4'(ratio_value);
                difference = 9'(count_difference);
                start      = 1'b1;
                @(negedge clk);
                start = 1'b0;
                while (!done) @(negedge clk);
                expected = expected_code(ratio_value, count_difference);
                checks++;
                if (integer'(code) != expected) begin
                    failures++;
                    if (failures < 10) $display("trim_tb: N = %0d and a difference of %0d give %0d, not %0d",
                                                ratio_value, count_difference, code, expected);
                end
            end

        // the guard against its two edges on the straight line, T (1 + 2/25) - Cmid <= S and Cmid - T (1 - 2/25) <= S,
        // over a Vlo and a Vhi band and a spread of counts
        for (integer mid = 60; mid <= 200; mid += 7)
            for (integer gain = 30; gain <= 260; gain += 11)
                for (integer ratio_value = 6; ratio_value <= 12; ratio_value++) begin
                    real upper;
                    real lower;
                    real span;
                    @(negedge clk);
                    refresh      = 1'b1;
                    refresh_band = 3'(mid % 8);
                    refresh_mid  = 9'(mid);
                    refresh_gain = 9'(gain);
                    query_ratio  = 4'(ratio_value);
                    @(negedge clk);
                    refresh = 1'b0;
                    #1;
                    if (integer'(query_difference) != (gain > mid ? gain - mid : mid - gain)) begin
                        failures++;
                        if (failures < 10) $display("trim_tb: counts %0d and %0d give a difference of %0d", mid, gain,
                                                    query_difference);
                    end
                    if (gain == mid) continue;
                    target = 32.0 * ratio_value / 3.0;
                    span   = gain > mid ? gain - mid : mid - gain;
                    upper  = target * 1.08 - mid - span;
                    lower  = mid - target * 0.92 - span;
                    window_checks++;
                    if ((upper > -1e-6 && upper < 1e-6) || (lower > -1e-6 && lower < 1e-6)) begin
                        window_near_edge++;
                    end else if (query_in_window != (upper <= 0.0 && lower <= 0.0)) begin
                        failures++;
                        if (failures < 10) $display("trim_tb: counts %0d and %0d at N = %0d, edges %f and %f, window %b",
                                                    mid, gain, ratio_value, upper, lower, query_in_window);
                    end
                end

        // find against a reference: the accepted band with the least |32 N - 3 Cmid| / S, the lower code on a tie,
        // over seeded tables, every ratio and every direction
        for (integer trial = 0; trial < 200; trial++) begin
            integer mids [8];
            integer gains [8];
            for (integer entry = 0; entry < 8; entry++) begin
                seed = (seed * 1103515245 + 12345) & 32'h7fffffff;
                mids[entry] = 40 + (seed / 65536) % 140;
                seed = (seed * 1103515245 + 12345) & 32'h7fffffff;
                gains[entry] = mids[entry] + ((seed / 65536) % 81) - 40;
                // every tenth table repeats each even entry in the odd one above it, so ties must keep the lower code
                if (trial % 10 == 0 && entry % 2 == 1) begin
                    mids[entry]  = mids[entry - 1];
                    gains[entry] = gains[entry - 1];
                end
                @(negedge clk);
                refresh      = 1'b1;
                refresh_band = 3'(entry);
                refresh_mid  = 9'(mids[entry]);
                refresh_gain = 9'(gains[entry]);
                @(negedge clk);
                refresh = 1'b0;
            end
            for (integer ratio_value = 6; ratio_value <= 12; ratio_value++)
                for (integer direction = 0; direction < 3; direction++) begin
                    integer best;
                    integer center;
                    center = trial % 8;
                    best   = -1;
                    for (integer entry = 0; entry < 8; entry++) begin
                        integer span_entry;
                        integer offset;
                        logic   accepted;
                        span_entry = gains[entry] > mids[entry] ? gains[entry] - mids[entry] : mids[entry] - gains[entry];
                        offset     = 32 * ratio_value > 3 * mids[entry] ? 32 * ratio_value - 3 * mids[entry] :
                                                                          3 * mids[entry] - 32 * ratio_value;
                        accepted   = mids[entry] != 0 && gains[entry] != 0 &&
                                     864 * ratio_value <= 75 * (span_entry + mids[entry]) &&
                                     75 * mids[entry] <= 75 * span_entry + 736 * ratio_value;
                        if (direction == 1 && entry >= center) accepted = 1'b0;
                        if (direction == 2 && entry <= center) accepted = 1'b0;
                        if (accepted && best >= 0) begin
                            integer best_span;
                            integer best_offset;
                            best_span   = gains[best] > mids[best] ? gains[best] - mids[best] : mids[best] - gains[best];
                            best_offset = 32 * ratio_value > 3 * mids[best] ? 32 * ratio_value - 3 * mids[best] :
                                                                              3 * mids[best] - 32 * ratio_value;
                            if (offset * best_span >= best_offset * span_entry) accepted = 1'b0;
                        end
                        if (accepted) best = entry;
                    end
                    @(negedge clk);
                    find_start     = 1'b1;
                    find_ratio     = 4'(ratio_value);
                    find_center    = 3'(center);
                    find_direction = 2'(direction);
                    @(negedge clk);
                    find_start = 1'b0;
                    while (!find_done) @(negedge clk);
                    find_checks++;
                    if (best >= 0) find_hits++;
                    if (find_found != (best >= 0) || (best >= 0 && integer'(find_band) != best)) begin
                        failures++;
                        if (failures < 10) $display("trim_tb: find at N = %0d, direction %0d from %0d gives %b %0d, not %0d",
                                                    ratio_value, direction, center, find_found, find_band, best);
                    end
                end
        end

        $display("trim_tb checks %0d window_checks %0d near_edge %0d find_checks %0d find_hits %0d failures %0d",
                 checks, window_checks, window_near_edge, find_checks, find_hits, failures);
        $display("trim_tb done");
        $finish;
    end
endmodule
