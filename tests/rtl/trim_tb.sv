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
        .find_start(1'b0), .find_ratio(4'd6), .find_center(3'd0), .find_direction(2'd0),
        .find_done(), .find_found(), .find_band()
    );

    integer failures = 0;
    integer checks = 0;
    integer window_checks = 0;
    integer window_near_edge = 0;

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
        real predicted;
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

        // the guarded window against the predicted vctrl, a Vlo and a Vhi band over a spread of counts
        for (integer mid = 60; mid <= 200; mid += 7)
            for (integer gain = 30; gain <= 260; gain += 11)
                for (integer ratio_value = 6; ratio_value <= 12; ratio_value++) begin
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
                    target    = 32.0 * ratio_value / 3.0;
                    predicted = 1.0 + (gain < mid ? -0.3 : 0.3) * (target - mid) / (gain - mid);
                    window_checks++;
                    if ((predicted > 0.7495 && predicted < 0.7505) || (predicted > 1.2495 && predicted < 1.2505)) begin
                        window_near_edge++;
                    end else if (query_in_window != (predicted >= 0.75 && predicted <= 1.25)) begin
                        failures++;
                        if (failures < 10) $display("trim_tb: counts %0d and %0d at N = %0d predict %f V, window %b",
                                                    mid, gain, ratio_value, predicted, query_in_window);
                    end
                end

        $display("trim_tb checks %0d window_checks %0d near_edge %0d failures %0d", checks, window_checks,
                 window_near_edge, failures);
        $display("trim_tb done");
        $finish;
    end
endmodule
