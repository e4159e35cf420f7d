module fb_counter (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       fb,
    input  logic       start,
    input  logic [6:0] window,
    output logic       ready,
    output logic       done,
    output logic [8:0] count
);
    localparam logic [6:0] DRAIN_LIMIT = 7'd63;

    typedef enum logic [1:0] {IDLE, OPEN, DRAIN} state_t;

    state_t     state;
    logic [6:0] timer;
    logic       request;
    logic       request_launch;
    logic       acknowledge_meta;
    logic       acknowledge;
    logic       acknowledge_seen;

    logic       request_meta;
    logic       request_sync;
    logic       counting;
    logic [8:0] fb_count;

    assign ready = state == IDLE;

    // reference side
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            state            <= IDLE;
            timer            <= 7'd0;
            request          <= 1'b0;
            acknowledge_meta <= 1'b0;
            acknowledge      <= 1'b0;
            acknowledge_seen <= 1'b0;
            done             <= 1'b0;
            count            <= 9'd0;
        end else begin
            acknowledge_meta <= counting;
            acknowledge      <= acknowledge_meta;
            done             <= 1'b0;
            case (state)
                IDLE:
                    if (start) begin
                        request          <= 1'b1;
                        timer            <= window - 7'd1;
                        acknowledge_seen <= 1'b0;
                        state            <= OPEN;
                    end
                OPEN: begin
                    if (acknowledge) acknowledge_seen <= 1'b1;
                    if (timer == 7'd0) begin
                        request <= 1'b0;
                        timer   <= DRAIN_LIMIT;
                        state   <= DRAIN;
                    end else begin
                        timer <= timer - 7'd1;
                    end
                end
                DRAIN:
                    // a feedback clock that never answered, or stopped inside the window, reads as zero
                    if (!acknowledge_seen || timer == 7'd0) begin
                        count <= 9'd0;
                        done  <= 1'b1;
                        state <= IDLE;
                    end else if (!acknowledge) begin
                        count <= fb_count;
                        done  <= 1'b1;
                        state <= IDLE;
                    end else begin
                        timer <= timer - 7'd1;
                    end
                default: state <= IDLE;
            endcase
        end

    // The request leaves on the falling reference edge. In lock the feedback edges sit on the rising edges, so a
    // request launched there would meet them head on and the window could open and close on different sides.
    always_ff @(negedge ref_clk or negedge rst_n)
        if (!rst_n) request_launch <= 1'b0;
        else        request_launch <= request;

    // feedback side; rst_n needs no synchroniser here because every input of this domain sits at its reset value
    // until the first window opens
    always_ff @(posedge fb or negedge rst_n)
        if (!rst_n) begin
            request_meta <= 1'b0;
            request_sync <= 1'b0;
            counting     <= 1'b0;
            fb_count     <= 9'd0;
        end else begin
            request_meta <= request_launch;
            request_sync <= request_meta;
            counting     <= request_sync;
            if (request_sync && !counting) fb_count <= 9'd1;
            else if (request_sync && fb_count != 9'h1ff) fb_count <= fb_count + 9'd1;
        end
endmodule
