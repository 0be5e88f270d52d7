// =============================================================================
// cal_smoke_tb.sv      smoke test of the calibration sequence
// =============================================================================

`timescale 1ns/1ps

module cal_smoke_tb;

    // ------------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------------

    localparam real CLK_PERIOD = 16.0;
    localparam real BAND_STEP  = 0.013;     // fractional period change a code
    localparam int  TIMEOUT    = 20000;     // clk cycles for any one wait

    localparam logic [3:0] ADDR_CTRL   = 4'd0;
    localparam logic [3:0] ADDR_BAND   = 4'd1;
    localparam logic [3:0] ADDR_AMP    = 4'd2;
    localparam logic [3:0] ADDR_STATUS = 4'd3;
    localparam logic [3:0] ADDR_STATE  = 4'd5;
    localparam logic [3:0] ADDR_PHASE  = 4'd6;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       fb_half = 1'b0;
    logic       amp_ok = 1'b0;
    logic       vctl_lo = 1'b0;
    logic       vctl_hi = 1'b0;
    logic       mode_rot = 1'b0;
    logic       mode_odd = 1'b0;
    logic       reg_we = 1'b0;
    logic [3:0] reg_addr = 4'd0;
    logic [7:0] reg_wdata = 8'd0;
    logic [7:0] reg_rdata;
    logic [3:0] band, amp, core_en;
    logic       cp_en, vctl_preset, locked, lock_lost, band_fail, amp_fail, mode_fail;

    // oscillator model
    real        frequency_scale = 1.0;
    real        slip = 0.0;
    int         amp_trip = 11;
    logic       first_forward = 1'b0;
    int         forward_bad = 1;        // a forward start lands in a wrong mode
    logic       always_bad = 1'b0;
    logic       bad_until_off = 1'b0;
    int         failures = 0;

    kotep_cal dut (.*);

    // ------------------------------------------------------------------------
    // Clocks and analog side
    // ------------------------------------------------------------------------

    always #(CLK_PERIOD / 2.0) clk = !clk;

    initial begin
        real half_period;
        #5.3;
        forever begin
            half_period = CLK_PERIOD * (1.0 + BAND_STEP * ($itor(band) - 8.0)) / frequency_scale / 2.0 + slip;
            slip = 0.0;
            #(half_period);
            fb_half = !fb_half;
        end
    end

    always @(negedge clk) begin
        amp_ok <= (core_en != 4'd0) && (int'(amp) >= amp_trip);
        if (core_en == 4'b0001) first_forward <= 1'b1;
        if (core_en == 4'b1000) first_forward <= 1'b0;
        if (core_en == 4'd0) bad_until_off <= 1'b0;
        mode_rot <= (core_en == 4'b1111)
                    && (always_bad || bad_until_off || (forward_bad != 0 && first_forward));
    end

    // ------------------------------------------------------------------------
    // Invariants
    // ------------------------------------------------------------------------

    logic [3:0] core_en_prev = 4'd0;

    always @(posedge clk) begin
        #1;
        if (rst_n && (cp_en == vctl_preset || (cp_en && core_en != 4'b1111))) begin
            $display("FAIL %t pump on with the loop open: cp_en %b vctl_preset %b core_en %b",
                     $time, cp_en, vctl_preset, core_en);
            failures++;
        end
        if (core_en != core_en_prev && core_en != 4'd0
            && $countones(core_en) != $countones(core_en_prev) + 1) begin
            $display("FAIL %t core enable not staggered: %b after %b", $time, core_en, core_en_prev);
            failures++;
        end
        core_en_prev = core_en;
    end

    // ------------------------------------------------------------------------
    // Helpers
    // ------------------------------------------------------------------------

    task automatic write_reg(input logic [3:0] address, input logic [7:0] data);
        @(negedge clk);
        reg_we    = 1'b1;
        reg_addr  = address;
        reg_wdata = data;
        @(negedge clk);
        reg_we    = 1'b0;
    endtask

    task automatic read_reg(input logic [3:0] address, output logic [7:0] data);
        @(negedge clk);
        reg_addr = address;
        #1;
        data = reg_rdata;
    endtask

    task automatic check(input string name, input int got, input int expected);
        if (got != expected) begin
            $display("FAIL %s: got %0d, expected %0d", name, got, expected);
            failures++;
        end else begin
            $display("ok   %s = %0d", name, got);
        end
    endtask

    task automatic wait_lock(output int cycles);
        cycles = 0;
        while (!locked && !band_fail && !amp_fail && !mode_fail && cycles < TIMEOUT) begin
            @(posedge clk);
            cycles++;
        end
    endtask

    task automatic wait_stop(output int cycles);
        logic [7:0] state;
        cycles = 0;
        state  = 8'd0;
        while (state != 8'd15 && cycles < TIMEOUT) begin
            read_reg(ADDR_STATE, state);
            cycles++;
        end
    endtask

    task automatic restart_run();
        write_reg(ADDR_CTRL, 8'h02);
        write_reg(ADDR_CTRL, 8'h03);
        repeat (2) @(posedge clk);
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    initial begin
        int         cycles;
        logic [7:0] value;
        int         restarts_before;

        repeat (5) @(posedge clk);
        #3 rst_n = 1'b1;

        // cold start with one mode restart
        wait_lock(cycles);
        $display("lock after %0d cycles (%0.2f us)", cycles, cycles * CLK_PERIOD / 1000.0);
        check("locked", locked, 1);
        check("band", band, 8);
        check("amp", amp, 12);
        read_reg(ADDR_STATUS, value);
        check("restarts", value[7:5], 1);
        check("cp_en", cp_en, 1);
        check("vctl_preset", vctl_preset, 0);
        read_reg(ADDR_PHASE, value);
        check("phase held", ($signed(value) >= -1 && $signed(value) <= 1), 1);

        // amplitude drift while locked
        amp_trip = 13;
        repeat (1000) @(posedge clk);
        check("amp raised", amp, 13);
        check("locked through drift", locked, 1);
        check("no lock_lost on drift", lock_lost, 0);

        // phase slip, relock from the core start
        slip = 3.0 * CLK_PERIOD;
        cycles = 0;
        while (locked && cycles < 1000) begin
            @(posedge clk);
            cycles++;
        end
        check("lock dropped on slip", locked, 0);
        check("lock_lost", lock_lost, 1);
        repeat (4) @(posedge clk);
        check("tails off on relock", core_en, 0);
        check("preset on relock", vctl_preset, 1);
        wait_lock(cycles);
        $display("relock after %0d cycles", cycles);
        check("relocked", locked, 1);
        check("band after relock", band, 8);
        write_reg(ADDR_STATUS, 8'h02);
        check("lock_lost cleared", lock_lost, 0);

        // vctl flag for one sample, then for two, without auto_relock
        write_reg(ADDR_CTRL, 8'h01);
        repeat (100) @(posedge clk);
        @(negedge clk) vctl_hi = 1'b1;
        @(negedge clk) vctl_hi = 1'b0;
        repeat (10) @(posedge clk);
        check("locked through one flag sample", locked, 1);
        @(negedge clk) vctl_hi = 1'b1;
        repeat (2) @(negedge clk);
        vctl_hi = 1'b0;
        repeat (6) @(posedge clk);
        check("lock dropped on two flag samples", locked, 0);
        check("lock_lost on flag", lock_lost, 1);
        check("loop kept closed", cp_en, 1);
        check("tails kept on", core_en, 15);
        wait_lock(cycles);
        $display("lock detect again after %0d cycles", cycles);
        check("locked again without relock", locked, 1);
        write_reg(ADDR_STATUS, 8'h02);
        write_reg(ADDR_CTRL, 8'h03);

        // manual band and tail code
        frequency_scale = 1.0 + BAND_STEP * (5.0 - 8.0);
        write_reg(ADDR_BAND, 8'h05);
        write_reg(ADDR_AMP, 8'hF9);
        write_reg(ADDR_CTRL, 8'h0E);
        write_reg(ADDR_CTRL, 8'h0F);
        repeat (2) @(posedge clk);
        wait_lock(cycles);
        check("locked on manual codes", locked, 1);
        check("manual band", band, 5);
        check("manual amp", amp, 9);
        read_reg(ADDR_BAND, value);
        check("BAND reads applied band", value, 5);
        read_reg(ADDR_AMP, value);
        check("AMP reads applied code", value, 8'hF9);
        write_reg(ADDR_CTRL, 8'h03);
        frequency_scale = 1.0;

        // wrong mode while locked, restarted twice
        wait_lock(cycles);
        read_reg(ADDR_STATUS, value);
        restarts_before = value[7:5];
        bad_until_off = 1'b1;
        repeat (200) @(posedge clk);
        check("lock dropped on wrong mode", locked, 0);
        wait_lock(cycles);
        check("relocked after wrong mode", locked, 1);
        read_reg(ADDR_STATUS, value);
        check("restarts after wrong mode", value[7:5], restarts_before + 2);
        write_reg(ADDR_STATUS, 8'h02);

        // no band reaches the target
        frequency_scale = 1.25;
        restart_run();
        wait_stop(cycles);
        check("band_fail", band_fail, 1);
        check("band at the top", band, 15);
        check("tails on after band_fail", core_en, 15);
        check("preset after band_fail", vctl_preset, 1);
        frequency_scale = 1.0;

        // every start in a wrong mode
        always_bad = 1'b1;
        restart_run();
        wait_stop(cycles);
        check("mode_fail", mode_fail, 1);
        check("tails off after mode_fail", core_en, 0);
        read_reg(ADDR_STATUS, value);
        check("restarts at mode_fail", value[7:5], 3);
        always_bad = 1'b0;

        // amplitude never accepted
        amp_trip = 16;
        restart_run();
        wait_stop(cycles);
        check("amp_fail", amp_fail, 1);
        check("mode_fail cleared", mode_fail, 0);
        amp_trip = 11;

        // amplitude accepted down to code 0
        amp_trip = 0;
        forward_bad = 0;
        restart_run();
        wait_lock(cycles);
        check("locked at low trip", locked, 1);
        check("amp at low trip", amp, 1);

        $display("smoke_failures = %0d", failures);
        if (failures != 0)
            $fatal(1, "smoke test failed");
        $finish(0);
    end

endmodule
