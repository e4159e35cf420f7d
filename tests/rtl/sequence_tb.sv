`timescale 1ns / 1ps

module sequence_tb;
    localparam real REF_HALF_NS = 10.0;

    logic       ref_clk = 1'b0;
    logic       rst_n;
    logic       fb = 1'b0;
    logic       late = 1'b0;
    logic       reg_write = 1'b0;
    logic [1:0] reg_addr = 2'd0;
    logic [7:0] reg_wdata = 8'd0;
    logic [7:0] reg_rdata;
    logic       bias_en;
    logic       pump_en;
    logic       out_en;
    logic [1:0] preset;
    logic [2:0] band;
    logic [4:0] icp;
    logic [3:0] ratio;
    logic       locked;
    logic       cal_fail;
    logic       refused;
    logic       busy;

    lentick_ctrl dut (.*);

    always #(REF_HALF_NS) ref_clk = !ref_clk;

    integer failures = 0;
    integer cycle = 0;
    always @(posedge ref_clk) cycle++;

    task automatic fail(input string message);
        failures++;
        $display("sequence_tb FAIL at cycle %0d: %s", cycle, message);
    endtask

    // crude ring: Vmid frequency per band, 1.3 /V on a log scale, presets at 0.7, 1.0 and 1.3 V
    real ring_scale = 1.0;
    logic late_stuck = 1'b0;
    logic disturb = 1'b0;
    integer settle_cycles = 0;

    function automatic real ring_mhz(input logic [2:0] ring_band, input real volts);
        ring_mhz = ring_scale * 1260.0 / (1.11 ** ring_band) * $exp(1.3 * (volts - 1.0));
    endfunction

    function automatic real preset_volts(input logic [1:0] code);
        case (code)
            2'b01:   preset_volts = 0.7;
            2'b11:   preset_volts = 1.3;
            default: preset_volts = 1.0;
        endcase
    endfunction

    // in release the loop settles wherever the band reaches 2 N x 50 MHz between 0.65 and 1.35 V
    function automatic logic reachable(input logic [2:0] ring_band, input logic [3:0] loop_ratio);
        real volts;
        volts = 1.0 + $ln(100.0 * loop_ratio / ring_mhz(ring_band, 1.0)) / 1.3;
        reachable = volts >= 0.65 && volts <= 1.35;
    endfunction

    logic released;
    assign released = preset == 2'b00 && pump_en;

    initial begin
        #(3.1);
        forever begin
            if (released && reachable(band, ratio) && !disturb) begin
                @(posedge ref_clk);
                #(0.3);
                fb = 1'b1;
                #(REF_HALF_NS);
                fb = 1'b0;
            end else if (released) begin
                #(disturb ? 10.2 : 1000.0 * ratio / ring_mhz(band, reachable(band, ratio) ? 1.0 : 1.35));
                fb = !fb;
            end else begin
                #(1000.0 * ratio / ring_mhz(band, preset_volts(preset)));
                fb = !fb;
            end
        end
    end

    // late after release and after each ratio change, for a settling time
    logic [3:0] ratio_before = 4'd6;
    logic       released_before = 1'b0;
    always @(posedge ref_clk) begin
        if (released && (!released_before || ratio != ratio_before)) settle_cycles = 40;
        else if (settle_cycles > 0) settle_cycles--;
        released_before = released;
        ratio_before = ratio;
        #(2.0);
        late = late_stuck || disturb || (released && (settle_cycles > 0 || !reachable(band, ratio)));
    end
    always @(negedge ref_clk) begin
        #(1.5);
        late = 1'b0;
    end

    // rules watched on every cycle
    logic [2:0] band_before;
    logic [1:0] preset_before;
    logic       out_en_before = 1'b0;
    integer     last_change = 0;
    integer     last_preset_change = 0;
    integer     bias_cycle = -1;
    always @(posedge ref_clk) begin
        #(1.0);
        if (out_en && preset != 2'b00) fail("out_en high while a preset is applied");
        if (out_en && band != band_before) fail("band changed with out_en high");
        // the clock must already have been gated for a cycle when the band moves or a preset is applied
        if (out_en_before && (band != band_before || (preset != 2'b00 && preset_before == 2'b00)))
            fail("band or preset moved on the edge that gated the clock");
        if (band != band_before || preset != preset_before) last_change = cycle;
        if (preset != preset_before) last_preset_change = cycle;
        if (bias_en && bias_cycle < 0) bias_cycle = cycle;
        if (!bias_en) bias_cycle = -1;
        band_before = band;
        preset_before = preset;
        out_en_before = out_en;
    end

    always @(ratio)
        if (ref_clk !== 1'b0 && $time > 0) fail("ratio changed away from the falling reference edge");

    // every count window: ratio 6, settled preset and band, first count after the vfix wait
    integer windows = 0;
    integer window_open;
    logic [2:0] window_band [$];
    logic [1:0] window_preset [$];
    integer     window_length [$];
    logic       counting_by_lock;
    always @(posedge dut.counter.request_launch) begin
        window_open = cycle;
        // calibration windows belong to the table build (state 2) or the search (states 2 to 4)
        counting_by_lock = !(dut.table_store.build_state == 2 || (dut.search.state >= 2 && dut.search.state <= 4));
        if (!counting_by_lock) begin
            windows++;
            if (ratio != 4'd6) fail("count window opened with the ratio not at 6");
            if (cycle - last_preset_change < 10) fail($sformatf("count window opened %0d cycles after a preset change",
                                                                cycle - last_preset_change));
            if (cycle - last_change < 2) fail("count window opened less than 2 cycles after a band change");
            if (bias_cycle < 0 || cycle - bias_cycle < 800) fail("count window before the vfix wait");
            window_band.push_back(band);
            window_preset.push_back(preset);
        end
    end
    always @(negedge dut.counter.request_launch)
        if (!counting_by_lock) begin
            window_length.push_back(cycle - window_open);
            if (ratio != 4'd6) fail("ratio moved inside a count window");
            if (last_change > window_open) fail("preset or band moved inside a count window");
        end

    task automatic write_register(input logic [1:0] address, input logic [7:0] data);
        @(negedge ref_clk);
        reg_write = 1'b1;
        reg_addr  = address;
        reg_wdata = data;
        @(negedge ref_clk);
        reg_write = 1'b0;
        reg_addr  = 2'd2;
    endtask

    // waits up to a number of cycles for a signal to be high
    integer waited;
    `define WAIT_FOR(what, limit, signal_name) \
        begin \
            waited = 0; \
            while (signal_name !== 1'b1 && waited < (limit)) begin \
                @(posedge ref_clk); \
                waited++; \
            end \
            if (signal_name !== 1'b1) fail($sformatf("no %s within %0d cycles", what, limit)); \
        end

    integer start_cycle;
    integer table_windows;
    logic   gated;

    initial begin
        rst_n = 1'b0;
        #(25.0);
        rst_n = 1'b1;
        repeat (3) @(posedge ref_clk);

        // start-up at N = 12 reaches release in band 0
        write_register(2'd1, 8'd12);
        write_register(2'd0, 8'd1);
        start_cycle = cycle;
        `WAIT_FOR("out_en after start-up", 4000, out_en)
        $display("sequence_tb start-up to out_en: %0d cycles", cycle - start_cycle);
        table_windows = 16;
        if (windows != table_windows + 5) fail($sformatf("%0d count windows, expected 16 + 3 probes + 2", windows));
        for (integer index = 0; index < 16 && index < windows; index++) begin
            if (window_band[index] != 3'(index / 2)) fail($sformatf("table window %0d on band %0d", index,
                                                                      window_band[index]));
            if (index % 2 == 0 && window_preset[index] != 2'b10) fail("table band not counted at Vmid first");
            // bands 0 to 2 count above 99 at Vmid on this ring and take their gain point at Vlo
            if (index % 2 == 1 && window_preset[index] != (index < 6 ? 2'b01 : 2'b11))
                fail($sformatf("table window %0d at preset %b", index, window_preset[index]));
            if (window_length[index] != 64) fail($sformatf("table window %0d lasts %0d", index,
                                                          window_length[index]));
        end
        for (integer index = 16; index < 19 && index < windows; index++)
            if (window_length[index] != 32 || window_preset[index] != 2'b10) fail("search probe not 32 cycles at Vmid");
        if (windows >= 21) begin
            if (window_band[16] != 3'b100 || window_band[17] != 3'b010 || window_band[18] != 3'b001)
                fail("probes not 100, 010, 001");
            if (window_band[19] != 3'd0 || window_preset[19] != 2'b10 || window_length[19] != 64)
                fail("code 000 not counted at Vmid after the search");
            if (window_band[20] != 3'd0 || window_preset[20] != 2'b01 || window_length[20] != 64)
                fail("band 0 not counted at Vlo after its Vmid count");
        end
        if (band != 3'd0 || ratio != 4'd12 || preset != 2'b00 || !pump_en) fail("release state wrong after start-up");
        if (icp < 5'd1) fail("no trim code");
        $display("sequence_tb band %0d icp %0d after start-up", band, icp);
        `WAIT_FOR("lock after start-up", 600, locked)

        // an illegal ratio is refused and lock holds
        write_register(2'd1, 8'd13);
        repeat (200) @(posedge ref_clk);
        if (!refused) fail("ratio 13 not refused");
        if (!locked || ratio != 4'd12) fail("refused write disturbed the loop");

        // one step down in band keeps the clock on
        gated = 1'b0;
        write_register(2'd1, 8'd11);
        if (refused) fail("refused not cleared by a legal write");
        fork
            begin
                repeat (400) @(posedge ref_clk);
            end
            forever @(negedge out_en) gated = 1'b1;
        join_any
        disable fork;
        if (gated) fail("in-band step gated the clock");
        if (ratio != 4'd11 || band != 3'd0) fail("in-band step ended wrong");
        `WAIT_FOR("lock after the in-band step", 600, locked)

        // 11 to 10 stays in band 0
        write_register(2'd1, 8'd10);
        repeat (400) @(posedge ref_clk);
        if (ratio != 4'd10 || band != 3'd0 || !out_en) fail("second in-band step ended wrong");
        `WAIT_FOR("lock after the second in-band step", 600, locked)

        // 10 to 9 leaves band 0's guard, so it hops with the clock gated to band 3, the slower band whose predicted
        // vctrl lies nearest Vmid
        gated = 1'b0;
        write_register(2'd1, 8'd9);
        fork
            begin
                repeat (1500) @(posedge ref_clk);
            end
            forever @(negedge out_en) gated = 1'b1;
        join_any
        disable fork;
        if (!gated) fail("band hop did not gate the clock");
        if (ratio != 4'd9 || band != 3'd3) fail($sformatf("hop ended at ratio %0d band %0d", ratio, band));
        if (!out_en) fail("clock not ungated after the hop");
        `WAIT_FOR("lock after the hop", 600, locked)

        // band 3's guard holds 6 as well, so 9 to 6 steps there one ratio at a time with the clock running
        gated = 1'b0;
        write_register(2'd1, 8'd6);
        fork
            begin
                repeat (2000) @(posedge ref_clk);
            end
            forever @(negedge out_en) gated = 1'b1;
        join_any
        disable fork;
        if (gated) fail("a change inside the band's guard gated the clock");
        if (ratio != 4'd6 || band != 3'd3) fail($sformatf("change 9 to 6 ended at ratio %0d band %0d", ratio, band));
        `WAIT_FOR("lock after the change 9 to 6", 600, locked)

        // loss of lock searches again with the clock gated, and band 7 holds 6 nearest Vmid
        disturb = 1'b1;
        @(negedge out_en);
        if (locked) fail("locked still set after loss of lock");
        disturb = 1'b0;
        `WAIT_FOR("out_en after loss of lock", 1000, out_en)
        `WAIT_FOR("lock after loss of lock", 600, locked)
        if (band != 3'd7) fail($sformatf("search after loss of lock ended in band %0d", band));

        // 6 to 12 is outside band 7's guard, so it searches again
        start_cycle = cycle;
        write_register(2'd1, 8'd12);
        @(negedge out_en);
        `WAIT_FOR("out_en after the full-range change", 1000, out_en)
        $display("sequence_tb full-range change 6 to 12: out_en after %0d cycles, band %0d", cycle - start_cycle, band);
        if (ratio != 4'd12 || band != 3'd0) fail("full-range change ended at the wrong ratio or band");
        `WAIT_FOR("lock after the full-range change", 600, locked)

        // a band override moves the band only with the clock gated
        write_register(2'd2, 8'(band == 3'd7 ? 3'd6 : band + 3'd1));
        write_register(2'd0, 8'b011);
        @(negedge out_en);
        `WAIT_FOR("out_en after the override", 1000, out_en)
        write_register(2'd0, 8'b001);
        `WAIT_FOR("out_en after the override is lifted", 1000, out_en)
        `WAIT_FOR("lock after the override is lifted", 1200, locked)

        // a target that no band reaches fails calibration and parks at Vmid with the clock gated
        write_register(2'd0, 8'd0);
        ring_scale = 0.6;
        write_register(2'd1, 8'd12);
        write_register(2'd0, 8'd1);
        `WAIT_FOR("cal_fail on an unreachable target", 4000, cal_fail)
        repeat (5) @(posedge ref_clk);
        if (out_en || preset != 2'b10 || busy) fail("cal_fail state wrong");
        $display("sequence_tb unreachable N = 12: cal_fail %0d out_en %0d preset %b", cal_fail, out_en, preset);

        // no quiet phase after release fails calibration as well
        late_stuck = 1'b1;
        write_register(2'd1, 8'd8);
        repeat (3) @(posedge ref_clk);
        if (cal_fail) fail("cal_fail not cleared by a new target");
        start_cycle = cycle;
        @(posedge pump_en);
        start_cycle = cycle;
        `WAIT_FOR("cal_fail without a quiet phase", 600, cal_fail)
        $display("sequence_tb no quiet phase: cal_fail %0d cycles after release", cycle - start_cycle);
        if (cycle - start_cycle < 399) fail("cal_fail came before 400 cycles");
        late_stuck = 1'b0;

        // a reachable target recovers
        write_register(2'd1, 8'd8);
        `WAIT_FOR("out_en after recovery", 1000, out_en)
        `WAIT_FOR("lock after recovery", 600, locked)

        repeat (20) @(posedge ref_clk);
        $display("sequence_tb failures %0d", failures);
        $display("sequence_tb done");
        $finish;
    end

    initial begin
        #(2_000_000.0);
        fail("time limit");
        $display("sequence_tb failures %0d", failures);
        $display("sequence_tb done");
        $finish;
    end
endmodule
