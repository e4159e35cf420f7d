module lock_detect (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       late_sample,
    output logic       count_start,
    input  logic       count_ready,
    input  logic       count_done,
    input  logic [8:0] count_value,
    output logic       locked,
    output logic       lost
);
    localparam logic [6:0]  WINDOW_CYCLES = 7'd32;
    localparam logic [2:0]  LOCK_WINDOWS  = 3'd4;
    localparam logic [1:0]  MISS_LIMIT    = 2'd2;
    localparam logic [1:0]  LATE_LIMIT    = 2'd2;
    localparam logic [10:0] ACQUIRE_LIMIT = 11'd1024;

    logic        counting;
    logic        window_late;
    logic [2:0]  clean_windows;
    logic [1:0]  misses;
    logic [1:0]  lates;
    logic        armed;
    logic [10:0] acquire_timer;
    logic        exact;

    assign exact = count_value == 9'(WINDOW_CYCLES);

    // Misses and late pulses count only once the lock bit has been set. Until then the loop is still pulling in,
    // and a loop that never locks is caught by the acquisition limit instead.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            counting      <= 1'b0;
            count_start   <= 1'b0;
            window_late   <= 1'b0;
            clean_windows <= 3'd0;
            misses        <= 2'd0;
            lates         <= 2'd0;
            armed         <= 1'b0;
            acquire_timer <= 11'd0;
            locked        <= 1'b0;
            lost          <= 1'b0;
        end else begin
            count_start <= 1'b0;
            lost        <= 1'b0;
            if (!enable) begin
                counting      <= 1'b0;
                window_late   <= 1'b0;
                clean_windows <= 3'd0;
                misses        <= 2'd0;
                lates         <= 2'd0;
                armed         <= 1'b0;
                acquire_timer <= 11'd0;
                locked        <= 1'b0;
            end else begin
                // windows back to back
                if (!counting && count_ready && !count_start) begin
                    count_start <= 1'b1;
                    counting    <= 1'b1;
                    window_late <= 1'b0;
                end

                // late pulses
                if (late_sample) begin
                    window_late <= 1'b1;
                    if (lates != LATE_LIMIT) lates <= lates + 2'd1;
                end

                // window result
                if (counting && count_done) begin
                    counting <= 1'b0;
                    if (exact && !window_late && !late_sample) begin
                        misses <= 2'd0;
                        lates  <= 2'd0;
                        if (clean_windows != LOCK_WINDOWS) clean_windows <= clean_windows + 3'd1;
                        if (clean_windows == LOCK_WINDOWS - 3'd1) begin
                            locked <= 1'b1;
                            armed  <= 1'b1;
                        end
                    end else begin
                        clean_windows <= 3'd0;
                        if (!exact && misses != MISS_LIMIT) misses <= misses + 2'd1;
                    end
                end

                // loss of lock
                if (armed && (misses == MISS_LIMIT || lates == LATE_LIMIT)) begin
                    locked <= 1'b0;
                    armed  <= 1'b0;
                    lost   <= 1'b1;
                end
                if (!armed && !locked) begin
                    if (acquire_timer == ACQUIRE_LIMIT) lost <= 1'b1;
                    else acquire_timer <= acquire_timer + 11'd1;
                end
            end
        end
endmodule
