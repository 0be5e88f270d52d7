// =============================================================================
// kotep_pfd.sv         tri-state detector and charge pump, real-number model
// =============================================================================

module kotep_pfd
  import kotep_params::*;
#(
  parameter real STEP    = 25e-12,
  parameter int  LATENCY = 3,          // steps behind, so every feedback edge is known in time
  parameter real LIMIT   = 10e-12      // phase error allowed while locked
) (
  input  logic tick,
  input  real  ref_start,              // first reference edge at the detector
  input  int   fb_count,
  input  real  fb_time,
  input  logic cp_en,
  input  real  vctl,
  input  logic check_phase,            // locked, and no disturbance since
  output real  current,                // pump output, averaged over one step
  output real  phase_error,            // feedback minus nearest reference edge, less the static offset
  output int   phase_count
);

  localparam real NEVER = 1e30;

  real  window_start, window_end, now, next, up_time, down_time, reset_at, reference, nearest, period;
  real  up_current, down_current, error;
  real  feedback [$];
  int   seen, references, kind;
  logic up, down;

  initial begin
    current     = 0;
    phase_error = 0;
    phase_count = 0;
    seen        = 0;
    references  = 0;
    up          = 0;
    down        = 0;
    reset_at    = NEVER;
  end

  always @(posedge tick) begin
    period = 1 / f_ref;

    // New feedback edges
    if (fb_count != seen) begin
      assert (fb_count == seen + 1) else $error("%0d feedback edges in one step", fb_count - seen);
      feedback.push_back(fb_time);
      seen = fb_count;
    end

    // Events of the window in time order, with the on-time of each output
    window_end   = $realtime * 1e-12 - LATENCY * STEP;
    window_start = window_end - STEP;
    now          = window_start;
    up_time      = 0;
    down_time    = 0;
    forever begin
      reference = ref_start + references * period;
      next = reset_at;
      kind = 0;
      if (reference < next) begin
        next = reference;
        kind = 1;
      end
      if (feedback.size() > 0 && feedback[0] < next) begin
        next = feedback[0];
        kind = 2;
      end
      if (next > window_end) begin
        if (up)   up_time   += window_end - now;
        if (down) down_time += window_end - now;
        break;
      end
      assert (next >= now) else $error("feedback edge at %g s arrived after its window", next);
      if (next < now) next = now;
      if (up)   up_time   += next - now;
      if (down) down_time += next - now;
      now = next;

      case (kind)
        0: begin
          up       = 0;
          down     = 0;
          reset_at = NEVER;
        end
        1: begin
          if (reset_at == NEVER) up = 1;
          references++;
        end
        default: begin
          nearest = ref_start + $floor((feedback[0] - ref_start) / period + 0.5) * period;
          error   = feedback[0] - nearest - static_offset();
          phase_error <= error;
          phase_count <= phase_count + 1;
          assert (!check_phase || (error < LIMIT && error > -LIMIT))
            else $error("locked with a phase error of %0.2f ps at the detector", error * 1e12);
          if (reset_at == NEVER) down = 1;
          void'(feedback.pop_front());
        end
      endcase
      if (up && down && reset_at == NEVER) reset_at = now + t_reset;
    end

    // Pump, whose sources run out of headroom at the rails
    up_current   = i_up * clamp((vdd - vctl) / V_HEADROOM);
    down_current = i_dn * clamp(vctl / V_HEADROOM);
    current <= cp_en ? (up_current * up_time - down_current * down_time) / STEP : 0.0;
  end

  function automatic real clamp(real x);
    return x < 0 ? 0.0 : (x > 1 ? 1.0 : x);
  endfunction

endmodule
