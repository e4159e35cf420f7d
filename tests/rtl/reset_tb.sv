`timescale 1ns / 1ps

module reset_tb;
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

    integer seed;
    integer cycles;
    integer unknown_cycles;
    integer out_en_cycles;
    integer locked_cycles;
    integer cal_fail_cycles;
    integer busy_cycles;
    logic   cycle_unknown;
    logic   [34:0] outputs;

    assign outputs = {reg_rdata, bias_en, pump_en, out_en, preset, band, icp, ratio, locked, cal_fail, refused, busy};

    // reference
    always #(REF_HALF_NS) ref_clk = !ref_clk;

    // Two regimes alternate every 2000 reference cycles: a feedback of random half periods (3 to 40 ns) with
    // frequent late pulses, and a crude ring whose feedback follows band, preset and ratio, locked to the
    // reference in release, with rare late pulses. The second lets the sequence reach release and lock.
    logic   ring_regime = 1'b0;
    integer late_odds = 24;

    function automatic real ring_half_period_ns(input logic [2:0] ring_band, input logic [1:0] ring_preset,
                                                input logic [3:0] ring_ratio);
        real volts;
        real ring_mhz;
        case (ring_preset)
            2'b01:   volts = 0.7;
            2'b11:   volts = 1.3;
            default: volts = 1.0;
        endcase
        ring_mhz = 1250.0 / (1.11 ** ring_band) * $exp(1.3 * (volts - 1.0));
        ring_half_period_ns = 1000.0 * ring_ratio / ring_mhz;
    endfunction

    initial begin
        #(7.3);
        forever begin
            if (!ring_regime) begin
                #(3.0 + ($unsigned($random(seed)) % 3700) / 100.0);
                fb = !fb;
            end else if (preset == 2'b00 && pump_en) begin
                @(posedge ref_clk);
                #(0.2 + ($unsigned($random(seed)) % 40) / 100.0);
                fb = 1'b1;
                #(REF_HALF_NS);
                fb = 1'b0;
            end else begin
                #(ring_half_period_ns(band, preset, ratio) * (1.0 + ($unsigned($random(seed)) % 100) / 20000.0));
                fb = !fb;
            end
        end
    end

    initial
        forever begin
            repeat (2000) @(posedge ref_clk);
            ring_regime = $unsigned($random(seed)) % 3 != 0;
            late_odds   = ring_regime ? 400 : 24;
        end

    always @(posedge ref_clk) begin
        #(2.0);
        if ($unsigned($random(seed)) % late_odds == 0) late = 1'b1;
    end
    always @(negedge ref_clk) begin
        #(1.5);
        late = 1'b0;
    end

    // register port, driven on the falling edge; the enable bit is mostly set so that start-up gets far
    always @(negedge ref_clk) begin
        reg_write = $unsigned($random(seed)) % 32 == 0;
        reg_addr  = ($unsigned($random(seed)) % 10 == 0) ? 2'd0 : 2'd1 + 2'($unsigned($random(seed)) % 3);
        reg_wdata = 8'($random(seed));
        if (reg_addr == 2'd0) reg_wdata[0] = $unsigned($random(seed)) % 10 != 0;
        if (reg_addr == 2'd1 && $unsigned($random(seed)) % 4 != 0) reg_wdata = 8'd6 + 8'($unsigned($random(seed)) % 7);
    end

    integer total_cycles;

    initial begin
        if (!$value$plusargs("seed=%d", seed)) begin
            $display("reset_tb error: no +seed");
            $finish;
        end
        if (!$value$plusargs("cycles=%d", total_cycles)) total_cycles = 30000;
        unknown_cycles = 0;
        out_en_cycles = 0;
        locked_cycles = 0;
        cal_fail_cycles = 0;
        busy_cycles = 0;

        // reset asserted from time zero and released between edges
        rst_n = 1'b0;
        #(43.0);
        rst_n = 1'b1;

        // from the first reference edge after release, every output is looked at 5 ns after each edge
        @(posedge ref_clk);
        for (cycles = 0; cycles < total_cycles; cycles++) begin
            cycle_unknown = 1'b0;
            #(5.0);
            if ($isunknown(outputs)) cycle_unknown = 1'b1;
            @(negedge ref_clk);
            #(5.0);
            if ($isunknown(outputs)) cycle_unknown = 1'b1;
            unknown_cycles  = unknown_cycles + cycle_unknown;
            out_en_cycles   = out_en_cycles + (out_en === 1'b1);
            locked_cycles   = locked_cycles + (locked === 1'b1);
            cal_fail_cycles = cal_fail_cycles + (cal_fail === 1'b1);
            busy_cycles     = busy_cycles + (busy === 1'b1);
            @(posedge ref_clk);
        end
        $display("reset_tb cycles %0d unknown %0d out_en %0d locked %0d cal_fail %0d busy %0d", cycles,
                 unknown_cycles, out_en_cycles, locked_cycles, cal_fail_cycles, busy_cycles);
        $display("reset_tb done");
        $finish;
    end
endmodule
