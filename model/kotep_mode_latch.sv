// =============================================================================
// kotep_mode_latch.sv  mode latches, phases 2 and 1 sampled on phase 0
// =============================================================================

module kotep_mode_latch
  import kotep_params::*;
(
  input  logic tick,
  input  int   mode,
  input  real  amplitude,
  output logic mode_rot,
  output logic mode_odd
);

  initial begin
    mode_rot = 0;
    mode_odd = 0;
  end

  // Mode decode: 00 +45, 11 -45, 10 +135, 01 -135. The latches hold while the
  // oscillator is too small to clock them.
  always @(posedge tick)
    if (amplitude >= A_DIVIDER) begin
      mode_rot <= mode == MODE_M45 || mode == MODE_P135;
      mode_odd <= mode == MODE_M45 || mode == MODE_M135;
    end

endmodule
