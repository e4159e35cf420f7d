module sequencer (
    input  logic        clk,
    input  logic        rst_n,

    // registers
    input  logic        enable,
    input  logic [3:0]  target_ratio,
    input  logic        ratio_written,
    input  logic        band_override_enable,
    input  logic [2:0]  band_override,
    input  logic        icp_override_enable,
    input  logic [4:0]  icp_override,
    input  logic        late,

    // loop
    output logic        bias_en,
    output logic        pump_en,
    output logic        out_en,
    output logic [1:0]  preset,
    output logic [2:0]  band,
    output logic [4:0]  icp,
    output logic [3:0]  ratio,
    output logic        locked,
    output logic        cal_fail,
    output logic        busy,

    output logic        abort,
    output logic        late_sample,

    // band table
    output logic        table_start,
    input  logic        table_done,
    input  logic [2:0]  table_band_request,
    input  logic [1:0]  table_preset_request,
    output logic        table_owned_by_scaling,
    output logic [2:0]  query_band,
    output logic [3:0]  query_ratio,
    output logic        find_start,
    output logic [3:0]  find_ratio,
    output logic [2:0]  find_center,
    input  logic        find_done,
    input  logic        find_found,
    input  logic [2:0]  find_band,

    // band search
    output logic        search_start,
    output logic [3:0]  search_ratio,
    input  logic        search_done,
    input  logic [2:0]  search_band_request,
    input  logic [1:0]  search_preset_request,

    // gain trim
    output logic        trim_start,
    input  logic        trim_done,
    input  logic [4:0]  trim_code,

    // lock detect
    output logic        lock_enable,
    input  logic        lock_locked,
    input  logic        lock_lost,

    // scaling
    output logic        scale_start,
    input  logic        scale_done,
    input  logic [1:0]  scale_action,
    input  logic [3:0]  scale_next_ratio,
    input  logic [2:0]  scale_next_band
);
    localparam logic [1:0] PRESET_RELEASE  = 2'b00;
    localparam logic [1:0] PRESET_VMID     = 2'b10;
    localparam logic [3:0] COUNT_RATIO     = 4'd6;
    localparam logic [9:0] VFIX_WAIT       = 10'd800;
    localparam logic [9:0] PRESET_SETTLE   = 10'd10;
    localparam logic [9:0] QUIET_TIMEOUT   = 10'd400;
    localparam logic [4:0] QUIET_CYCLES    = 5'd16;
    localparam logic [1:0] ACTION_STEP     = 2'd0;
    localparam logic [1:0] ACTION_HOP      = 2'd1;

    typedef enum logic [4:0] {
        OFF, BIAS, TABLE, SEARCH, FIND, TRIM_START, TRIM_WAIT, SETTLE, QUIET, RUN, DECIDE, STEP_TRIM,
        STEP_QUIET, GATE, HOP_TRIM, HOP_QUIET, FAIL
    } state_t;

    state_t     state;
    state_t     next;
    state_t     gate_next;
    state_t     gate_target;
    logic [9:0] timer;
    logic [4:0] quiet_count;
    logic [3:0] active_ratio;
    logic [3:0] active_next;
    logic [2:0] seq_band;
    logic [2:0] seq_band_next;
    logic [2:0] hop_band;
    logic [3:0] hop_ratio;
    logic [3:0] ratio_word;
    logic [4:0] icp_trim;
    logic [2:0] band_target;
    logic [2:0] band_request;
    logic [2:0] band_effective;
    logic       band_pending;
    logic       gate;

    assign band_target    = band_override_enable ? band_override : seq_band;
    assign band_effective = band_override_enable ? band_override : band_request;
    assign band_pending   = band_target != band;

    always_comb
        case (next)
            TABLE:   band_request = table_band_request;
            SEARCH:  band_request = search_band_request;
            default: band_request = seq_band_next;
        endcase

    // next state
    always_comb begin
        next          = state;
        gate          = 1'b0;
        gate_target   = gate_next;
        active_next   = active_ratio;
        seq_band_next = seq_band;
        table_start   = 1'b0;
        search_start  = 1'b0;
        find_start    = 1'b0;
        trim_start    = 1'b0;
        scale_start   = 1'b0;

        if (!enable && state != OFF) begin
            next        = OFF;
            if (out_en) next = GATE;
            gate        = out_en;
            gate_target = OFF;
        end else
            case (state)
                OFF:
                    if (enable) next = BIAS;
                BIAS:
                    if (timer == 10'd0) begin
                        next        = TABLE;
                        table_start = 1'b1;
                    end
                TABLE:
                    if (table_done) begin
                        next         = SEARCH;
                        search_start = 1'b1;
                        active_next  = target_ratio;
                    end
                // the search refreshes the table entry of the band it found, and the band taken is the table's
                // accepted band nearest Vmid
                SEARCH:
                    if (search_done) begin
                        next       = FIND;
                        find_start = 1'b1;
                    end
                FIND:
                    if (find_done) begin
                        next          = FAIL;
                        if (find_found) next = TRIM_START;
                        if (find_found) seq_band_next = find_band;
                    end
                TRIM_START: begin
                    next       = TRIM_WAIT;
                    trim_start = 1'b1;
                end
                TRIM_WAIT:
                    if (trim_done) next = SETTLE;
                SETTLE:
                    if (timer == 10'd0) next = QUIET;
                QUIET:
                    if (quiet_count == QUIET_CYCLES && !band_pending) next = RUN;
                    else if (timer == 10'd0) next = FAIL;
                RUN:
                    if (lock_lost) begin
                        next        = GATE;
                        gate        = 1'b1;
                        gate_target = SEARCH;
                    end else if (band_pending) begin
                        // an override changed the band, so it goes through the gated hop
                        next        = GATE;
                        gate        = 1'b1;
                        gate_target = TRIM_START;
                    end else if (lock_locked && target_ratio != active_ratio) begin
                        next        = DECIDE;
                        scale_start = 1'b1;
                    end
                DECIDE:
                    if (scale_done) begin
                        if (scale_action == ACTION_STEP) begin
                            next        = STEP_TRIM;
                            active_next = scale_next_ratio;
                        end else begin
                            next        = GATE;
                            gate        = 1'b1;
                            gate_target = SEARCH;
                            if (scale_action == ACTION_HOP) gate_target = HOP_TRIM;
                        end
                    end
                STEP_TRIM: begin
                    next       = STEP_QUIET;
                    trim_start = 1'b1;
                end
                STEP_QUIET:
                    if (quiet_count == QUIET_CYCLES) begin
                        if (target_ratio != active_ratio) begin
                            next        = DECIDE;
                            scale_start = 1'b1;
                        end else begin
                            next = RUN;
                        end
                    end else if (timer == 10'd0) begin
                        next        = GATE;
                        gate        = 1'b1;
                        gate_target = SEARCH;
                    end
                // a hop keeps vctrl and the pump running through the band change, because the next band at the
                // old vctrl starts nearer the target than a preset to Vmid does
                HOP_TRIM: begin
                    next       = HOP_QUIET;
                    trim_start = 1'b1;
                end
                HOP_QUIET:
                    if (quiet_count == QUIET_CYCLES) begin
                        next = RUN;
                    end else if (timer == 10'd0) begin
                        next         = SEARCH;
                        search_start = 1'b1;
                        active_next  = target_ratio;
                    end
                GATE: begin
                    next = gate_next;
                    if (gate_next == SEARCH) begin
                        search_start = 1'b1;
                        active_next  = target_ratio;
                    end else if (gate_next == TRIM_START || gate_next == HOP_TRIM) begin
                        seq_band_next = hop_band;
                        active_next   = hop_ratio;
                    end
                end
                FAIL:
                    if (ratio_written) begin
                        next         = SEARCH;
                        search_start = 1'b1;
                        active_next  = target_ratio;
                    end
                default: next = OFF;
            endcase
    end

    // state and timers
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state        <= OFF;
            gate_next    <= OFF;
            timer        <= 10'd0;
            quiet_count  <= 5'd0;
            active_ratio <= COUNT_RATIO;
            seq_band     <= 3'd0;
            hop_band     <= 3'd0;
            hop_ratio    <= COUNT_RATIO;
            icp_trim     <= 5'd0;
            cal_fail     <= 1'b0;
        end else begin
            state        <= next;
            active_ratio <= active_next;
            seq_band     <= seq_band_next;
            if (gate) gate_next <= gate_target;

            // hop target
            if (state == RUN && band_pending) begin
                hop_band  <= seq_band;
                hop_ratio <= active_ratio;
            end else if (state == DECIDE && scale_done) begin
                hop_band  <= scale_next_band;
                hop_ratio <= scale_next_ratio;
            end

            // timer
            if (state == OFF && next == BIAS)                               timer <= VFIX_WAIT - 10'd1;
            else if (next == TRIM_START && state != TRIM_START)             timer <= PRESET_SETTLE;
            else if ((next == QUIET && state == SETTLE) || next == STEP_TRIM || next == HOP_TRIM)
                timer <= QUIET_TIMEOUT - 10'd1;
            else if (timer != 10'd0)                                        timer <= timer - 10'd1;

            // consecutive quiet cycles
            if (!(state == QUIET || state == STEP_TRIM || state == STEP_QUIET || state == HOP_TRIM ||
                  state == HOP_QUIET) || late_sample ||
                (state == QUIET && band_pending))
                quiet_count <= 5'd0;
            else if (quiet_count != QUIET_CYCLES)
                quiet_count <= quiet_count + 5'd1;

            if (trim_done) icp_trim <= trim_code;

            if (next == FAIL)                                   cal_fail <= 1'b1;
            else if (next == BIAS || (state == FAIL && next == SEARCH)) cal_fail <= 1'b0;
        end

    // loop outputs, set on the edge that enters the state
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            bias_en    <= 1'b0;
            pump_en    <= 1'b0;
            out_en     <= 1'b0;
            preset     <= PRESET_VMID;
            band       <= 3'd0;
            icp        <= 5'd0;
            ratio_word <= COUNT_RATIO;
        end else begin
            bias_en <= next != OFF;
            pump_en <= next == QUIET || next == RUN || next == DECIDE || next == STEP_TRIM || next == STEP_QUIET ||
                       next == GATE || next == HOP_TRIM || next == HOP_QUIET;
            out_en  <= next == RUN || next == DECIDE || next == STEP_TRIM || next == STEP_QUIET;

            case (next)
                TABLE:                                               preset <= table_preset_request;
                SEARCH:                                              preset <= search_preset_request;
                QUIET, RUN, DECIDE, STEP_TRIM, STEP_QUIET, GATE,
                HOP_TRIM, HOP_QUIET:                                 preset <= PRESET_RELEASE;
                default:                                             preset <= PRESET_VMID;
            endcase

            // the band moves only while the tile clock is gated and stays gated for the next cycle
            if (!out_en && !(next == RUN || next == DECIDE || next == STEP_TRIM || next == STEP_QUIET))
                band <= band_effective;

            icp <= icp_override_enable ? icp_override : icp_trim;

            case (next)
                OFF, BIAS, TABLE, SEARCH:   ratio_word <= COUNT_RATIO;
                QUIET, STEP_TRIM, HOP_TRIM: ratio_word <= active_next;
                default:                    ratio_word <= ratio_word;
            endcase
        end

    // the ratio word leaves half a reference period after the edge that loads it
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) ratio <= COUNT_RATIO;
        else        ratio <= ratio_word;

    // late holds through the high half of the reference period, so it is taken on the falling edge
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) late_sample <= 1'b0;
        else        late_sample <= late;

    // shared requests
    assign abort                  = state == OFF;
    assign table_owned_by_scaling = state == DECIDE;
    assign query_band             = band_target;
    assign query_ratio            = active_ratio;
    assign find_ratio             = active_ratio;
    assign find_center            = seq_band;
    assign search_ratio           = target_ratio;
    assign lock_enable            = state == RUN || state == DECIDE;
    assign locked                 = lock_locked && lock_enable;
    assign busy                   = !(state == OFF || state == RUN || state == FAIL);
endmodule
