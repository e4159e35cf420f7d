module lentick_ctrl (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       fb,
    input  logic       late,
    input  logic       reg_write,
    input  logic [1:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,
    output logic       bias_en,
    output logic       pump_en,
    output logic       out_en,
    output logic [1:0] preset,
    output logic [2:0] band,
    output logic [4:0] icp,
    output logic [3:0] ratio,
    output logic       locked,
    output logic       cal_fail,
    output logic       refused,
    output logic       busy
);
    localparam logic [6:0] TABLE_CYCLES = 7'd64;
    localparam logic [6:0] LOCK_CYCLES  = 7'd32;

    // registers
    logic       enable;
    logic       band_override_enable;
    logic       icp_override_enable;
    logic [3:0] target_ratio;
    logic [2:0] band_override;
    logic [4:0] icp_override;
    logic       ratio_written;

    // sequencer links
    logic       abort;
    logic       late_sample;
    logic       table_start;
    logic       table_done;
    logic [2:0] table_band_request;
    logic [1:0] table_preset_request;
    logic       table_count_start;
    logic       table_owned_by_scaling;
    logic       search_start;
    logic [3:0] search_ratio;
    logic       search_done;
    logic [2:0] search_band;
    logic [2:0] search_band_request;
    logic [1:0] search_preset_request;
    logic       search_count_start;
    logic [6:0] search_count_window;
    logic       refresh;
    logic [8:0] refresh_mid;
    logic [8:0] refresh_gain;
    logic       trim_start;
    logic       trim_done;
    logic [4:0] trim_code;
    logic       lock_enable;
    logic       lock_locked;
    logic       lock_lost;
    logic       lock_count_start;
    logic       scale_start;
    logic       scale_done;
    logic [1:0] scale_action;
    logic [3:0] scale_next_ratio;
    logic [2:0] scale_next_band;

    // table query and find, shared by the sequencer and scaling
    logic [2:0]  query_band;
    logic [3:0]  query_ratio;
    logic        query_in_window;
    logic [8:0]  query_difference;
    logic [2:0]  sequencer_query_band;
    logic [3:0]  sequencer_query_ratio;
    logic [2:0]  scaling_query_band;
    logic [3:0]  scaling_query_ratio;
    logic        find_start;
    logic [3:0]  find_ratio;
    logic [2:0]  find_center;
    logic [1:0]  find_direction;
    logic        find_done;
    logic        find_found;
    logic [2:0]  find_band;
    logic        sequencer_find_start;
    logic [3:0]  sequencer_find_ratio;
    logic [2:0]  sequencer_find_center;
    logic        scaling_find_start;
    logic [3:0]  scaling_find_ratio;
    logic [2:0]  scaling_find_center;
    logic [1:0]  scaling_find_direction;

    // feedback count
    logic       count_start;
    logic [6:0] count_window;
    logic       count_ready;
    logic       count_done;
    logic [8:0] count_value;

    always_comb begin
        query_band     = table_owned_by_scaling ? scaling_query_band : sequencer_query_band;
        query_ratio    = table_owned_by_scaling ? scaling_query_ratio : sequencer_query_ratio;
        find_start     = table_owned_by_scaling ? scaling_find_start : sequencer_find_start;
        find_ratio     = table_owned_by_scaling ? scaling_find_ratio : sequencer_find_ratio;
        find_center    = table_owned_by_scaling ? scaling_find_center : sequencer_find_center;
        find_direction = table_owned_by_scaling ? scaling_find_direction : 2'd0;

        // one user counts at a time
        count_start  = table_count_start | search_count_start | lock_count_start;
        count_window = table_count_start ? TABLE_CYCLES : search_count_start ? search_count_window : LOCK_CYCLES;
    end

    regs registers (
        .clk                  (ref_clk),
        .rst_n                (rst_n),
        .write                (reg_write),
        .addr                 (reg_addr),
        .write_data           (reg_wdata),
        .read_data            (reg_rdata),
        .enable               (enable),
        .band_override_enable (band_override_enable),
        .icp_override_enable  (icp_override_enable),
        .target_ratio         (target_ratio),
        .band_override        (band_override),
        .icp_override         (icp_override),
        .refused              (refused),
        .ratio_written        (ratio_written),
        .locked               (locked),
        .cal_fail             (cal_fail),
        .busy                 (busy),
        .out_en               (out_en),
        .pump_en              (pump_en),
        .bias_en              (bias_en),
        .band                 (band),
        .icp                  (icp)
    );

    sequencer control (
        .clk                    (ref_clk),
        .rst_n                  (rst_n),
        .enable                 (enable),
        .target_ratio           (target_ratio),
        .ratio_written          (ratio_written),
        .band_override_enable   (band_override_enable),
        .band_override          (band_override),
        .icp_override_enable    (icp_override_enable),
        .icp_override           (icp_override),
        .late                   (late),
        .bias_en                (bias_en),
        .pump_en                (pump_en),
        .out_en                 (out_en),
        .preset                 (preset),
        .band                   (band),
        .icp                    (icp),
        .ratio                  (ratio),
        .locked                 (locked),
        .cal_fail               (cal_fail),
        .busy                   (busy),
        .abort                  (abort),
        .late_sample            (late_sample),
        .table_start            (table_start),
        .table_done             (table_done),
        .table_band_request     (table_band_request),
        .table_preset_request   (table_preset_request),
        .table_owned_by_scaling (table_owned_by_scaling),
        .query_band             (sequencer_query_band),
        .query_ratio            (sequencer_query_ratio),
        .find_start             (sequencer_find_start),
        .find_ratio             (sequencer_find_ratio),
        .find_center            (sequencer_find_center),
        .find_done              (find_done),
        .find_found             (find_found),
        .find_band              (find_band),
        .search_start           (search_start),
        .search_ratio           (search_ratio),
        .search_done            (search_done),
        .search_band_request    (search_band_request),
        .search_preset_request  (search_preset_request),
        .trim_start             (trim_start),
        .trim_done              (trim_done),
        .trim_code              (trim_code),
        .lock_enable            (lock_enable),
        .lock_locked            (lock_locked),
        .lock_lost              (lock_lost),
        .scale_start            (scale_start),
        .scale_done             (scale_done),
        .scale_action           (scale_action),
        .scale_next_ratio       (scale_next_ratio),
        .scale_next_band        (scale_next_band)
    );

    band_table table_store (
        .clk              (ref_clk),
        .rst_n            (rst_n),
        .abort            (abort),
        .build_start      (table_start),
        .build_done       (table_done),
        .band_request     (table_band_request),
        .preset_request   (table_preset_request),
        .count_start      (table_count_start),
        .count_ready      (count_ready),
        .count_done       (count_done),
        .count_value      (count_value),
        .refresh          (refresh),
        .refresh_band     (search_band),
        .refresh_mid      (refresh_mid),
        .refresh_gain     (refresh_gain),
        .query_band       (query_band),
        .query_ratio      (query_ratio),
        .query_in_window  (query_in_window),
        .query_difference (query_difference),
        .find_start       (find_start),
        .find_ratio       (find_ratio),
        .find_center      (find_center),
        .find_direction   (find_direction),
        .find_done        (find_done),
        .find_found       (find_found),
        .find_band        (find_band)
    );

    band_search search (
        .clk              (ref_clk),
        .rst_n            (rst_n),
        .abort            (abort),
        .start            (search_start),
        .ratio            (search_ratio),
        .done             (search_done),
        .chosen_band      (search_band),
        .band_request     (search_band_request),
        .preset_request   (search_preset_request),
        .count_start      (search_count_start),
        .count_window     (search_count_window),
        .count_ready      (count_ready),
        .count_done       (count_done),
        .count_value      (count_value),
        .refresh          (refresh),
        .refresh_mid      (refresh_mid),
        .refresh_gain     (refresh_gain)
    );

    fb_counter counter (
        .ref_clk (ref_clk),
        .rst_n   (rst_n),
        .fb      (fb),
        .start   (count_start),
        .window  (count_window),
        .ready   (count_ready),
        .done    (count_done),
        .count   (count_value)
    );

    gain_trim trim (
        .clk        (ref_clk),
        .rst_n      (rst_n),
        .abort      (abort),
        .start      (trim_start),
        .ratio      (sequencer_query_ratio),
        .difference (query_difference),
        .done       (trim_done),
        .code       (trim_code)
    );

    lock_detect lock (
        .clk         (ref_clk),
        .rst_n       (rst_n),
        .enable      (lock_enable),
        .late_sample (late_sample),
        .count_start (lock_count_start),
        .count_ready (count_ready),
        .count_done  (count_done),
        .count_value (count_value),
        .locked      (lock_locked),
        .lost        (lock_lost)
    );

    scaling scale (
        .clk             (ref_clk),
        .rst_n           (rst_n),
        .abort           (abort),
        .start           (scale_start),
        .active_ratio    (sequencer_query_ratio),
        .target_ratio    (target_ratio),
        .band            (band),
        .query_band      (scaling_query_band),
        .query_ratio     (scaling_query_ratio),
        .query_in_window (query_in_window),
        .find_start      (scaling_find_start),
        .find_ratio      (scaling_find_ratio),
        .find_center     (scaling_find_center),
        .find_direction  (scaling_find_direction),
        .find_done       (find_done),
        .find_found      (find_found),
        .find_band       (find_band),
        .done            (scale_done),
        .action          (scale_action),
        .next_ratio      (scale_next_ratio),
        .next_band       (scale_next_band)
    );
endmodule
