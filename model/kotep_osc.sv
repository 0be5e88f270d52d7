// =============================================================================
// kotep_osc.sv         four coupled LC cores, real-number model
// =============================================================================

module kotep_osc
  import kotep_params::*;
#(
  parameter real STEP = 25e-12
) (
  input  logic       tick,
  input  logic [3:0] band,
  input  logic [3:0] amp,
  input  logic [3:0] core_en,
  input  real        vctl,
  input  int         forced_mode,    // mode of the next start when not -1
  input  logic       kill,           // oscillation lost while high
  input  real        frequency_scale,
  input  real        amplitude_scale,
  input  real        start_amplitude,
  output real        phase,          // oscillator cycles since time 0
  output real        frequency,
  output real        amplitude,      // swing per side
  output int         mode,
  output int         starts
);

  real  target, next_frequency;
  int   enabled;
  logic stopped, started;

  initial begin
    phase     = 0;
    frequency = 0;
    amplitude = 0;
    mode      = MODE_P45;
    starts    = 0;
    stopped   = 1;
    started   = 0;
  end

  always @(posedge tick) begin
    enabled = $countones(core_en);

    // The first step takes the start state only, so that the phase runs from
    // the first step on with the filter's start voltage
    if (!started) begin
      amplitude <= start_amplitude;
      stopped   = start_amplitude == 0;
      started   = 1;
    end else begin

      // Mode at start: the steering pairs bring the ring up in +45 degrees
      // in either enable order, unless a case forces another mode
      if (stopped && enabled != 0 && !kill) begin
        mode <= forced_mode >= 0 ? forced_mode : MODE_P45;
        starts <= starts + 1;
        stopped = 0;
      end

      // Amplitude, first order towards the tail code's swing
      target = kill ? 0.0 : amp_code[amp] * amplitude_scale * enabled / N_CORES;
      amplitude <= target + (amplitude - target) * $exp(-STEP / T_AMP);
      if (kill || (enabled == 0 && amplitude < A_DIVIDER / 10)) stopped = 1;

      // Frequency and phase
      next_frequency = frequency_scale * kotep_params::frequency(band, vctl, mode);
      assert (next_frequency > 0 && next_frequency < 1e12)
        else $error("oscillator frequency %g Hz is not positive and finite", next_frequency);
      frequency <= next_frequency;
      if (amplitude > 0) phase <= phase + next_frequency * STEP;
    end

    assert (amplitude >= 0 && amplitude < 10)
      else $error("oscillator swing %g V out of range", amplitude);
    assert (!$isunknown(band) && !$isunknown(amp) && !$isunknown(core_en))
      else $error("band %b, amp %b or core_en %b unknown", band, amp, core_en);
  end

endmodule
