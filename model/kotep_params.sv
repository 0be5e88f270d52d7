// =============================================================================
// kotep_params.sv      model parameter file and tank equations
// =============================================================================

package kotep_params;

  // ---------------------------------------------------------------------------
  // Values from the parameter file
  // ---------------------------------------------------------------------------

  real f_ref, n_div, l_coil, c_ccp, c_fixed;
  real c_band   [16];
  real amp_code [16];
  real vctl_table [$];
  real c_var_table [$];
  real amp_trip, i_up, i_dn, t_reset, t_div, t_ref_buf;
  real r_filter, c1, c2, c_vctl, r_preset;
  real vmid, vlo, vhi, vdd;

  // ---------------------------------------------------------------------------
  // Fixed model constants
  // ---------------------------------------------------------------------------

  localparam real PI         = 3.14159265358979323846;
  localparam int  N_CORES    = 4;
  localparam real T_AMP      = 2e-9;     // core start-up and decay
  localparam real A_DIVIDER  = 0.05;     // swing the divider and mode latches need
  localparam real T_PEAK_UP  = 5e-9;     // peak detector charge
  localparam real T_PEAK_DN  = 50e-9;    // peak detector droop through its discharge current
  localparam real V_HEADROOM = 0.15;     // pump current falls to zero over this much at either rail

  // Phase step from one core to the next, in degrees, for each mode code
  localparam int MODE_P45  = 0;
  localparam int MODE_M45  = 1;
  localparam int MODE_P135 = 2;
  localparam int MODE_M135 = 3;

  function automatic int mode_degrees(int mode);
    case (mode)
      MODE_P45:  return 45;
      MODE_M45:  return -45;
      MODE_P135: return 135;
      default:   return -135;
    endcase
  endfunction

  function automatic int mode_from_degrees(int degrees);
    case (degrees)
      45:      return MODE_P45;
      -45:     return MODE_M45;
      135:     return MODE_P135;
      -135:    return MODE_M135;
      default: return -1;
    endcase
  endfunction

  // ---------------------------------------------------------------------------
  // Tank equations
  // ---------------------------------------------------------------------------

  // Varactor capacitance per side, linear between table points, flat beyond
  function automatic real c_var(real vctl);
    int last = vctl_table.size() - 1;
    if (vctl <= vctl_table[0]) return c_var_table[0];
    if (vctl >= vctl_table[last]) return c_var_table[last];
    for (int k = 0; k < last; k++)
      if (vctl < vctl_table[k + 1])
        return c_var_table[k] + (c_var_table[k + 1] - c_var_table[k])
               * (vctl - vctl_table[k]) / (vctl_table[k + 1] - vctl_table[k]);
    return c_var_table[last];
  endfunction

  function automatic real c_coupling(int mode);
    real step = (mode == MODE_P45 || mode == MODE_M45) ? PI / N_CORES : 3 * PI / N_CORES;
    return 2 * c_ccp * (1 - $cos(step));
  endfunction

  // omega^2 = 1 / (L (Cside + 2 Ccp (1 - cos step)))
  function automatic real frequency(int band, real vctl, int mode);
    real c_side = c_fixed + c_band[band] + c_var(vctl);
    return 1 / (2 * PI * $sqrt(l_coil * (c_side + c_coupling(mode))));
  endfunction

  // Settled feedback-minus-reference offset at which the pump's net charge is zero
  function automatic real static_offset();
    if (i_dn >= i_up) return t_reset * (i_dn - i_up) / i_up;
    return t_reset * (i_dn - i_up) / i_dn;
  endfunction

  // ---------------------------------------------------------------------------
  // Parameter file
  // ---------------------------------------------------------------------------

  string error_text;

  function automatic bit fail(string text);
    error_text = text;
    return 0;
  endfunction

  function automatic bit take(ref real values [string], input string key, output real value);
    if (!values.exists(key)) begin
      error_text = $sformatf("missing key %s", key);
      return 0;
    end
    value = values[key];
    return 1;
  endfunction

  function automatic bit take_table(ref real values [string], input string prefix, output real points [$]);
    real value;
    points.delete();
    for (int k = 0; values.exists($sformatf("%s%0d", prefix, k)); k++)
      points.push_back(values[$sformatf("%s%0d", prefix, k)]);
    if (points.size() == 0) begin
      error_text = $sformatf("missing key %s0", prefix);
      return 0;
    end
    return 1;
  endfunction

  // Whitespace-separated words of a line
  function automatic void split(string line, ref string words [$]);
    string word = "";
    words.delete();
    for (int k = 0; k <= line.len(); k++)
      if (k == line.len() || line[k] == " " || line[k] == "\t" || line[k] == "\n" || line[k] == "\r") begin
        if (word != "") words.push_back(word);
        word = "";
      end else
        word = {word, line.substr(k, k)};
  endfunction

  // A decimal number with optional sign, fraction and exponent, nothing else
  function automatic bit is_number(string word);
    int k = 0, digits = 0, exponent_digits = 0;
    if (k < word.len() && (word[k] == "+" || word[k] == "-")) k++;
    while (k < word.len() && word[k] >= "0" && word[k] <= "9") begin k++; digits++; end
    if (k < word.len() && word[k] == ".") k++;
    while (k < word.len() && word[k] >= "0" && word[k] <= "9") begin k++; digits++; end
    if (digits == 0) return 0;
    if (k < word.len() && (word[k] == "e" || word[k] == "E")) begin
      k++;
      if (k < word.len() && (word[k] == "+" || word[k] == "-")) k++;
      while (k < word.len() && word[k] >= "0" && word[k] <= "9") begin k++; exponent_digits++; end
      if (exponent_digits == 0) return 0;
    end
    return k == word.len();
  endfunction

  // Reads KEY VALUE lines with # comments. Returns 0 with error_text set on a
  // missing file, an unparsed or repeated line, a missing key or a bad value.
  function automatic bit load(string path);
    real   values [string];
    string line, words [$];
    int    file, number;

    file = $fopen(path, "r");
    if (file == 0) return fail($sformatf("cannot open parameter file %s", path));
    number = 0;
    while ($fgets(line, file) > 0) begin
      number++;
      for (int k = 0; k < line.len(); k++)
        if (line[k] == "#") begin
          line = k == 0 ? "" : line.substr(0, k - 1);
          break;
        end
      split(line, words);
      if (words.size() == 0) continue;
      if (words.size() != 2 || !is_number(words[1])) begin
        $fclose(file);
        return fail($sformatf("%s line %0d not parsed: %s", path, number, line));
      end
      if (values.exists(words[0])) begin
        $fclose(file);
        return fail($sformatf("%s line %0d repeats key %s", path, number, words[0]));
      end
      values[words[0]] = words[1].atoreal();
    end
    $fclose(file);

    // Scalars
    if (!take(values, "f_ref", f_ref) || !take(values, "n_div", n_div) || !take(values, "l_coil", l_coil)
        || !take(values, "c_ccp", c_ccp) || !take(values, "c_fixed", c_fixed)
        || !take(values, "amp_trip", amp_trip) || !take(values, "i_up", i_up) || !take(values, "i_dn", i_dn)
        || !take(values, "t_reset", t_reset) || !take(values, "t_div", t_div)
        || !take(values, "t_ref_buf", t_ref_buf) || !take(values, "r_filter", r_filter)
        || !take(values, "c1", c1) || !take(values, "c2", c2) || !take(values, "c_vctl", c_vctl)
        || !take(values, "r_preset", r_preset) || !take(values, "vmid", vmid)
        || !take(values, "vlo", vlo) || !take(values, "vhi", vhi) || !take(values, "vdd", vdd))
      return 0;

    // Band and amplitude tables
    for (int k = 0; k < 16; k++) begin
      if (!take(values, $sformatf("c_band_%0d", k), c_band[k])) return 0;
      if (!take(values, $sformatf("amp_code_%0d", k), amp_code[k])) return 0;
    end

    // Varactor table
    if (!take_table(values, "vctl_", vctl_table) || !take_table(values, "c_var_", c_var_table)) return 0;
    if (vctl_table.size() != c_var_table.size())
      return fail($sformatf("%0d vctl_ points against %0d c_var_ points", vctl_table.size(), c_var_table.size()));
    if (vctl_table.size() < 2) return fail("varactor table needs two points or more");

    return check();
  endfunction

  function automatic bit check();
    if (n_div != 32) return fail($sformatf("n_div is %0g, the divider is 32", n_div));
    if (!(f_ref > 0 && l_coil > 0 && c_ccp > 0 && c_fixed > 0 && amp_trip > 0 && i_up > 0 && i_dn > 0
          && t_reset > 0 && t_div >= 0 && t_ref_buf >= 0 && r_filter > 0 && c1 > 0 && c2 > 0 && c_vctl >= 0
          && r_preset > 0 && vdd > 0))
      return fail("a value that must be positive is not");
    if (!(0 < vlo && vlo < vmid && vmid < vhi && vhi < vdd))
      return fail("flags and vmid are not in the order 0 < vlo < vmid < vhi < vdd");
    for (int k = 0; k < 16; k++) begin
      if (c_band[k] < 0) return fail($sformatf("c_band_%0d is negative", k));
      if (k > 0 && c_band[k] <= c_band[k - 1]) return fail($sformatf("c_band_%0d does not rise", k));
      if (amp_code[k] < 0) return fail($sformatf("amp_code_%0d is negative", k));
    end
    for (int k = 0; k < vctl_table.size(); k++) begin
      if (c_var_table[k] < 0) return fail($sformatf("c_var_%0d is negative", k));
      if (k > 0 && vctl_table[k] <= vctl_table[k - 1]) return fail($sformatf("vctl_%0d does not rise", k));
    end
    return 1;
  endfunction

endpackage
