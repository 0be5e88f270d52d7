// =============================================================================
// kotep_divider.sv     divide-by-32 feedback and fb_half, real-number model
// =============================================================================

module kotep_divider
  import kotep_params::*;
#(
  parameter real STEP = 25e-12
) (
  input  logic tick,
  input  real  phase,          // oscillator phase one step ago
  input  real  amplitude,
  input  real  start_cycles,   // divider state at time 0, in oscillator cycles
  input  int   swallow_total,  // feedback edges to drop, for cycle slips
  output logic fb_half,
  output int   fb_count,       // feedback edges so far
  output real  fb_time         // detector arrival of the latest edge
);

  real cycles, last_phase, step_cycles, fraction, crossing;
  real pending [$];
  int  swallowed;
  logic started;

  initial begin
    fb_half   = 0;
    fb_count  = 0;
    fb_time   = -1;
    swallowed = 0;
    started   = 0;
  end

  always @(posedge tick) begin
    if (!started) begin
      cycles     = start_cycles;
      last_phase = phase;
      started    = 1;
    end

    // Cycles of the last step that the divider saw
    step_cycles = phase - last_phase;
    last_phase  = phase;
    assert (step_cycles >= 0 && step_cycles < n_div)
      else $error("divider input advanced %g cycles in one step", step_cycles);
    if (amplitude < A_DIVIDER) step_cycles = 0;

    // Feedback edge, interpolated inside the step that ended one step ago
    if (cycles + step_cycles >= n_div) begin
      fraction = (n_div - cycles) / step_cycles;
      crossing = $realtime * 1e-12 - 2 * STEP + fraction * STEP;
      cycles   = cycles + step_cycles - n_div;
      if (swallowed < swallow_total)
        swallowed++;
      else begin
        pending.push_back(crossing + t_div);
        fb_count <= fb_count + 1;
        fb_time  <= crossing + t_div;
      end
    end else
      cycles = cycles + step_cycles;

    // fb_half toggles on each feedback edge
    if (pending.size() > 0 && pending[0] <= $realtime * 1e-12) begin
      void'(pending.pop_front());
      fb_half <= !fb_half;
    end
  end

endmodule
