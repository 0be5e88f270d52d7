// =============================================================================
// kotep_cal.sv         calibration logic of the clock generator
// =============================================================================

module kotep_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       fb_half,
    input  logic       amp_ok,
    input  logic       vctl_lo,
    input  logic       vctl_hi,
    input  logic       mode_rot,
    input  logic       mode_odd,
    input  logic       reg_we,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,
    output logic [3:0] band,
    output logic [3:0] amp,
    output logic [3:0] core_en,
    output logic       cp_en,
    output logic       vctl_preset,
    output logic       locked,
    output logic       lock_lost,
    output logic       band_fail,
    output logic       amp_fail,
    output logic       mode_fail
);

    logic       rst_sync_n;
    logic       amp_ok_sync;
    logic       vctl_lo_sync;
    logic       vctl_hi_sync;
    logic       mode_rot_sync;
    logic       mode_odd_sync;
    logic [9:0] edge_total;

    logic       enable;
    logic       auto_relock;
    logic       band_manual;
    logic       amp_manual;
    logic [3:0] manual_band;
    logic [3:0] manual_amp;
    logic [3:0] start_amp;

    logic       lock_lost_set;
    logic [2:0] restarts;
    logic [7:0] count_half;
    logic [3:0] state_code;
    logic [7:0] phase;

    // ------------------------------------------------------------------------
    // Reset and analog inputs
    // ------------------------------------------------------------------------

    reset_sync u_reset (
        .clk        (clk),
        .rst_n      (rst_n),
        .rst_sync_n (rst_sync_n)
    );

    sync2 #(.WIDTH(5)) u_flags (
        .clk   (clk),
        .rst_n (rst_sync_n),
        .d     ({amp_ok, vctl_lo, vctl_hi, mode_rot, mode_odd}),
        .q     ({amp_ok_sync, vctl_lo_sync, vctl_hi_sync, mode_rot_sync, mode_odd_sync})
    );

    // The fb_half counters take the pin reset, never the clk-domain one. Only
    // differences of their counts are used, and a Gray code tolerates a
    // release close to an fb_half edge.
    edge_counter #(.WIDTH(10)) u_edges (
        .clk           (clk),
        .rst_n         (rst_sync_n),
        .counter_rst_n (rst_n),
        .fb_half       (fb_half),
        .total         (edge_total)
    );

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------

    cal_regs u_regs (
        .clk           (clk),
        .rst_n         (rst_sync_n),
        .reg_we        (reg_we),
        .reg_addr      (reg_addr),
        .reg_wdata     (reg_wdata),
        .reg_rdata     (reg_rdata),
        .enable        (enable),
        .auto_relock   (auto_relock),
        .band_manual   (band_manual),
        .amp_manual    (amp_manual),
        .manual_band   (manual_band),
        .manual_amp    (manual_amp),
        .start_amp     (start_amp),
        .band          (band),
        .amp           (amp),
        .locked        (locked),
        .lock_lost_set (lock_lost_set),
        .band_fail     (band_fail),
        .amp_fail      (amp_fail),
        .mode_fail     (mode_fail),
        .restarts      (restarts),
        .count_half    (count_half),
        .state         (state_code),
        .phase         (phase),
        .lock_lost     (lock_lost)
    );

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------

    cal_sequencer u_sequencer (
        .clk           (clk),
        .rst_n         (rst_sync_n),
        .enable        (enable),
        .auto_relock   (auto_relock),
        .band_manual   (band_manual),
        .amp_manual    (amp_manual),
        .manual_band   (manual_band),
        .manual_amp    (manual_amp),
        .start_amp     (start_amp),
        .amp_ok        (amp_ok_sync),
        .vctl_lo       (vctl_lo_sync),
        .vctl_hi       (vctl_hi_sync),
        .mode_bad      (mode_rot_sync || mode_odd_sync),
        .edge_total    (edge_total),
        .band          (band),
        .amp           (amp),
        .core_en       (core_en),
        .cp_en         (cp_en),
        .vctl_preset   (vctl_preset),
        .locked        (locked),
        .lost          (lock_lost_set),
        .band_fail     (band_fail),
        .amp_fail      (amp_fail),
        .mode_fail     (mode_fail),
        .restarts      (restarts),
        .count_half    (count_half),
        .state_code    (state_code),
        .phase         (phase)
    );

endmodule
