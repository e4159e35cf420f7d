module scaling (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       abort,
    input  logic       start,
    input  logic [3:0] active_ratio,
    input  logic [3:0] target_ratio,
    input  logic [2:0] band,

    output logic [2:0] query_band,
    output logic [3:0] query_ratio,
    input  logic       query_in_window,
    output logic       find_start,
    output logic [3:0] find_ratio,
    output logic [2:0] find_center,
    output logic [1:0] find_direction,
    input  logic       find_done,
    input  logic       find_found,
    input  logic [2:0] find_band,

    output logic       done,
    output logic [1:0] action,
    output logic [3:0] next_ratio,
    output logic [2:0] next_band
);
    localparam logic [1:0] ACTION_STEP   = 2'd0;
    localparam logic [1:0] ACTION_HOP    = 2'd1;
    localparam logic [1:0] ACTION_SEARCH = 2'd2;
    localparam logic [1:0] FIND_FASTER   = 2'd1;
    localparam logic [1:0] FIND_SLOWER   = 2'd2;

    typedef enum logic [1:0] {IDLE, CHECK_TARGET, CHECK_STEP, FIND} state_t;

    state_t     state;
    logic [3:0] held_target;
    logic       upward;
    logic       far;

    assign query_band     = band;
    assign query_ratio    = state == CHECK_TARGET ? held_target : next_ratio;
    assign find_ratio     = next_ratio;
    assign find_center    = band;
    // a higher ratio needs a faster band, and band 0 is the fastest
    assign find_direction = upward ? FIND_FASTER : FIND_SLOWER;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state       <= IDLE;
            held_target <= 4'd6;
            upward      <= 1'b0;
            far         <= 1'b0;
            next_ratio  <= 4'd6;
            next_band   <= 3'd0;
            action      <= ACTION_STEP;
            find_start  <= 1'b0;
            done        <= 1'b0;
        end else begin
            done       <= 1'b0;
            find_start <= 1'b0;
            if (abort) begin
                state <= IDLE;
            end else
                case (state)
                    IDLE:
                        if (start) begin
                            held_target <= target_ratio;
                            upward      <= target_ratio > active_ratio;
                            far         <= target_ratio > active_ratio + 4'd1 || active_ratio > target_ratio + 4'd1;
                            next_ratio  <= target_ratio > active_ratio ? active_ratio + 4'd1 : active_ratio - 4'd1;
                            next_band   <= band;
                            state       <= CHECK_TARGET;
                        end
                    CHECK_TARGET:
                        if (far && !query_in_window) begin
                            action <= ACTION_SEARCH;
                            done   <= 1'b1;
                            state  <= IDLE;
                        end else begin
                            state <= CHECK_STEP;
                        end
                    CHECK_STEP:
                        if (query_in_window) begin
                            action <= ACTION_STEP;
                            done   <= 1'b1;
                            state  <= IDLE;
                        end else begin
                            find_start <= 1'b1;
                            state      <= FIND;
                        end
                    FIND:
                        if (find_done) begin
                            action    <= find_found ? ACTION_HOP : ACTION_SEARCH;
                            next_band <= find_band;
                            done      <= 1'b1;
                            state     <= IDLE;
                        end
                    default: state <= IDLE;
                endcase
        end
endmodule
