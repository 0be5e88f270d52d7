// =============================================================================
// kotep_amp_sense.sv   peak detector and clocked amplitude comparator
// =============================================================================

module kotep_amp_sense
  import kotep_params::*;
#(
  parameter real STEP = 25e-12
) (
  input  logic tick,
  input  logic clk,
  input  real  amplitude,
  output real  peak,
  output logic amp_ok
);

  real  held;
  logic clk_seen;

  initial begin
    held     = 0;
    peak     = 0;
    amp_ok   = 0;
    clk_seen = 0;
  end

  always @(posedge tick) begin
    // Fast charge towards the crest, slow droop below it
    held = amplitude + (held - amplitude) * $exp(-STEP / (amplitude > held ? T_PEAK_UP : T_PEAK_DN));
    peak <= held;

    if (clk && !clk_seen) amp_ok <= held > amp_trip;
    clk_seen = clk;
  end

endmodule
