// =============================================================================
// reset_tb.sv          unknown outputs of the calibration logic in reset
// =============================================================================

`timescale 1ns/1ps

module reset_tb;

    // ------------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------------

    localparam real CLK_PERIOD   = 16.0;
    localparam real FB_PERIOD    = 15.937;  // own source, about 62.7 MHz
    localparam int  RESET_CYCLES = 40;
    localparam int  RUN_CYCLES   = 600;
    localparam int  CHECK_EVERY  = 4;
    localparam int  OUTPUT_BITS  = 27;

    int unsigned seed = 32'd20251;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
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

    logic [OUTPUT_BITS-1:0] outputs;
    bit                     unknown [0:OUTPUT_BITS-1];
    int                     reset_checks = 0;
    int                     unknown_outputs = 0;

    kotep_cal dut (.*);

    assign outputs = {reg_rdata, band, amp, core_en, cp_en, vctl_preset,
                      locked, lock_lost, band_fail, amp_fail, mode_fail};

    // ------------------------------------------------------------------------
    // Clocks and random inputs
    // ------------------------------------------------------------------------

    initial void'($urandom(seed));

    always #(CLK_PERIOD / 2.0) clk = !clk;

    initial begin
        #(($urandom % 16000) / 1000.0);
        forever #(FB_PERIOD / 2.0) fb_half = !fb_half;
    end

    // analog flags change at any time
    initial begin
        forever begin
            #((1 + $urandom % 20000) / 1000.0);
            {amp_ok, vctl_lo, vctl_hi, mode_rot, mode_odd} = 5'($urandom);
        end
    end

    always @(negedge clk) begin
        reg_we    <= 1'($urandom);
        reg_addr  <= 4'($urandom);
        reg_wdata <= 8'($urandom);
    end

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    function automatic string bit_name(input int index);
        case (1'b1)
            index >= 19: return $sformatf("reg_rdata[%0d]", index - 19);
            index >= 15: return $sformatf("band[%0d]", index - 15);
            index >= 11: return $sformatf("amp[%0d]", index - 11);
            index >= 7:  return $sformatf("core_en[%0d]", index - 7);
            index == 6:  return "cp_en";
            index == 5:  return "vctl_preset";
            index == 4:  return "locked";
            index == 3:  return "lock_lost";
            index == 2:  return "band_fail";
            index == 1:  return "amp_fail";
            default:     return "mode_fail";
        endcase
    endfunction

    task automatic check_outputs();
        for (int i = 0; i < OUTPUT_BITS; i++) begin
            reset_checks++;
            if ($isunknown(outputs[i]))
                unknown[i] = 1'b1;
        end
    endtask

    task automatic run_reset(input int cycles);
        #(($urandom % 16000) / 1000.0);
        rst_n = 1'b0;
        #0.1;
        check_outputs();
        repeat (cycles) begin
            @(posedge clk);
            #1;
            check_outputs();
        end
        #(($urandom % 16000) / 1000.0);
        rst_n = 1'b1;
    endtask

    task automatic run_free(input int cycles);
        for (int i = 0; i < cycles; i++) begin
            @(posedge clk);
            #1;
            if (i % CHECK_EVERY == 0)
                check_outputs();
        end
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    initial begin
        // asserted within the first cycle, with the inputs already toggling
        run_reset(RESET_CYCLES);
        run_free(RUN_CYCLES);

        // reset again from a running state
        run_reset(RESET_CYCLES / 2);
        run_free(RUN_CYCLES);

        for (int i = OUTPUT_BITS - 1; i >= 0; i--) begin
            if (unknown[i]) begin
                $display("unknown output: %s", bit_name(i));
                unknown_outputs++;
            end
        end
        $display("reset_checks = %0d", reset_checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
