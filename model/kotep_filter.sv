// =============================================================================
// kotep_filter.sv      second-order loop filter with preset, exact steps
// =============================================================================

module kotep_filter
  import kotep_params::*;
#(
  parameter real STEP = 25e-12
) (
  input  logic tick,
  input  real  current,        // pump output over the last step
  input  logic preset,
  input  logic kick,           // both nodes forced to kick_level while high
  input  real  kick_level,
  input  real  start_level,
  output real  vctl,
  output real  vzero           // node between R and C1
);

  real  node_ctl, node_zero, c_out, c_total, c_series, decay, charge, across, level, settled;
  logic started, was_preset;

  initial begin
    started    = 0;
    was_preset = 0;
  end

  always @(posedge tick) begin
    c_out    = c2 + c_vctl;
    c_total  = c1 + c_out;
    c_series = c1 * c_out / c_total;
    if (!started) begin
      node_ctl    = start_level;
      node_zero   = start_level;
      started = 1;
    end

    if (kick) begin
      node_ctl  = kick_level;
      node_zero = kick_level;
    end else if (preset) begin
      // Switches short both nodes to the ladder tap, so charge is shared first
      level   = was_preset ? node_ctl : (c1 * node_zero + c_out * node_ctl) / c_total;
      settled = vmid + current * r_preset;
      level   = settled + (level - settled) * $exp(-STEP / (r_preset * c_total));
      node_ctl    = level;
      node_zero   = level;
    end else begin
      // Exact for a constant current: total charge, and the difference across R
      decay  = $exp(-STEP / (r_filter * c_series));
      charge = c1 * node_zero + c_out * node_ctl + current * STEP;
      across = (node_ctl - node_zero) * decay + current * r_filter * c_series / c_out * (1 - decay);
      node_zero  = (charge - c_out * across) / c_total;
      node_ctl   = node_zero + across;
    end
    was_preset = preset;
    vctl  <= node_ctl;
    vzero <= node_zero;

    assert (node_ctl >= -1e-6 && node_ctl <= vdd + 1e-6)
      else $error("vctl %0.4f V outside 0 and vdd", node_ctl);
  end

endmodule
