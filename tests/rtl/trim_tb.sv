`timescale 1ns / 1ps

module trim_tb;
    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [8:0]  count_high;
    logic [8:0]  count_low;
    logic [15:0] log_high;
    logic [15:0] log_low;
    logic        start = 1'b0;
    logic        done;
    logic [4:0]  code;

    // table port
    logic        refresh = 1'b0;
    logic [2:0]  refresh_band = 3'd0;
    logic [8:0]  refresh_mid = 9'd0;
    logic [8:0]  refresh_gain = 9'd0;
    logic        refresh_gain_low = 1'b0;
    logic [3:0]  query_ratio = 4'd6;
    logic        query_in_window;
    logic [15:0] query_log_high;
    logic [15:0] query_log_low;

    always #10 clk = !clk;

    log2_count high_log (.count(count_high), .log2(log_high));
    log2_count low_log (.count(count_low), .log2(log_low));

    gain_trim trim (
        .clk(clk), .rst_n(rst_n), .abort(1'b0), .start(start), .log_high(log_high), .log_low(log_low),
        .done(done), .code(code)
    );

    band_table table_store (
        .clk(clk), .rst_n(rst_n), .abort(1'b0),
        .build_start(1'b0), .build_done(), .band_request(), .preset_request(), .count_start(),
        .count_ready(1'b0), .count_done(1'b0), .count_value(9'd0),
        .refresh(refresh), .refresh_band(refresh_band), .refresh_mid(refresh_mid), .refresh_gain(refresh_gain),
        .refresh_gain_low(refresh_gain_low),
        .query_band(refresh_band), .query_ratio(query_ratio), .query_in_window(query_in_window),
        .query_log_high(query_log_high), .query_log_low(query_log_low),
        .find_start(1'b0), .find_ratio(4'd6), .find_center(3'd0), .find_direction(2'd0),
        .find_done(), .find_found(), .find_band()
    );

    integer failures = 0;
    integer checks = 0;
    integer log_worst_ulp = 0;
    integer off_by_one = 0;
    integer window_checks = 0;
    integer window_near_edge = 0;

    function automatic integer expected_code(input integer high, input integer low);
        real exact;
        if (high <= low) return 31;
        exact = 5.569 / $ln(real'(high) / real'(low));
        if (exact >= 31.0) return 31;
        if (exact < 1.0) return 1;
        return integer'($floor(exact + 0.5));
    endfunction

    initial begin
        integer expected;
        integer error;
        real predicted;
        real target;
        #25 rst_n = 1'b1;

        // log2 of every count against the real logarithm, in units of 1 / 4096
        for (integer value = 1; value < 512; value++) begin
            count_high = 9'(value);
            #1;
            error = integer'(log_high) - integer'($floor(4096.0 * $ln(real'(value)) / $ln(2.0) + 0.5));
            if (error < 0) error = -error;
            if (error > log_worst_ulp) log_worst_ulp = error;
        end
        if (log_worst_ulp > 1) begin
            $display("trim_tb: log2 is %0d units of 1/4096 off", log_worst_ulp);
            failures++;
        end

        // every pair of counts from 40 to 260
        for (integer high = 40; high <= 260; high++)
            for (integer low = 40; low <= 260; low++) begin
                @(negedge clk);
                count_high = 9'(high);
                count_low  = 9'(low);
                start      = 1'b1;
                @(negedge clk);
                start = 1'b0;
                while (!done) @(negedge clk);
                expected = expected_code(high, low);
                checks++;
                if (integer'(code) != expected) begin
                    off_by_one++;
                    if (integer'(code) > expected + 1 || integer'(code) + 1 < expected) begin
                        failures++;
                        if (failures < 10) $display("trim_tb: counts %0d and %0d give %0d, not %0d", high, low, code,
                                                    expected);
                    end
                end
            end

        // the guarded window against the predicted vctrl, a Vlo and a Vhi band over a spread of counts
        for (integer mid = 60; mid <= 200; mid += 7)
            for (integer gain = 30; gain <= 260; gain += 11)
                for (integer ratio_value = 6; ratio_value <= 12; ratio_value++) begin
                    @(negedge clk);
                    refresh          = 1'b1;
                    refresh_band     = 3'(mid % 8);
                    refresh_mid      = 9'(mid);
                    refresh_gain     = 9'(gain);
                    refresh_gain_low = gain < mid;
                    query_ratio      = 4'(ratio_value);
                    @(negedge clk);
                    refresh = 1'b0;
                    #1;
                    if (gain == mid) continue;
                    target    = 32.0 * ratio_value / 3.0;
                    predicted = 1.0 + (gain < mid ? -0.3 : 0.3) * $ln(target / mid) / $ln(real'(gain) / mid);
                    window_checks++;
                    if ((predicted > 0.7495 && predicted < 0.7505) || (predicted > 1.2495 && predicted < 1.2505)) begin
                        window_near_edge++;
                    end else if (query_in_window != (predicted >= 0.75 && predicted <= 1.25)) begin
                        failures++;
                        if (failures < 10) $display("trim_tb: counts %0d and %0d at N = %0d predict %f V, window %b",
                                                    mid, gain, ratio_value, predicted, query_in_window);
                    end
                end

        $display("trim_tb checks %0d off_by_one %0d log_worst_ulp %0d window_checks %0d near_edge %0d failures %0d",
                 checks, off_by_one, log_worst_ulp, window_checks, window_near_edge, failures);
        $display("trim_tb done");
        $finish;
    end
endmodule
