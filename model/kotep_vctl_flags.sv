// =============================================================================
// kotep_vctl_flags.sv  clocked vctl limit comparators
// =============================================================================

module kotep_vctl_flags
  import kotep_params::*;
(
  input  logic tick,
  input  logic clk,
  input  real  vctl,
  output logic vctl_lo,
  output logic vctl_hi
);

  logic clk_seen;

  initial begin
    vctl_lo  = 0;
    vctl_hi  = 0;
    clk_seen = 0;
  end

  always @(posedge tick) begin
    if (clk && !clk_seen) begin
      vctl_lo <= vctl < vlo;
      vctl_hi <= vctl > vhi;
    end
    clk_seen = clk;
  end

endmodule
