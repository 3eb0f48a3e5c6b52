`timescale 1ps/1fs

// Parameter set of the loop model, with the tables and the filter's exact solution
package pll_model_pkg;

  localparam int POINTS = 7;
  localparam int BANDS = 8;
  localparam real RING_FLOOR_HZ = 10.0e6;
  localparam real PS_PER_S = 1.0e12;

  // parameter set
  string corner;
  real vdd_v, temp_c, fref_hz, pfd_reset_s;
  real cp_vctrl_v[POINTS], cp_up_a[POINTS], cp_dn_a[POINTS];
  real hold_levels_v[3], hold_tau_s;
  real filter_r_ohm, filter_c1_f, filter_c2_f;
  real window_bottom_v, window_top_v;
  real ring_vctrl_v[POINTS];
  real ring_band_hz[BANDS][POINTS];
  real band_filtered_share, band_bypass_tau_s, band_filter_tau_s;
  real divider_fmax_hz, lock_window_delay_s, bias_settle_s;
  bit  loaded;

  // reader state
  localparam int MAX_TOKENS = 16;
  string params_path;
  int    params_fd;
  int    line_number;
  string tokens[MAX_TOKENS];
  int    token_count;
  real   values[MAX_TOKENS];

  // numbers
  function automatic bit is_digit(byte c);
    return c >= "0" && c <= "9";
  endfunction

  // tab, newline, vertical tab, form feed and carriage return are 9 to 13
  function automatic bit is_space(byte c);
    return c == " " || (c >= 8'd9 && c <= 8'd13);
  endfunction

  // [+-]digits[.digits][(e|E)[+-]digits], with digits on at least one side of the point
  function automatic bit is_number(string text);
    int i = 0;
    int mantissa_digits = 0;
    int exponent_digits = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    while (i < text.len() && is_digit(text[i])) begin i++; mantissa_digits++; end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && is_digit(text[i])) begin i++; mantissa_digits++; end
    end
    if (mantissa_digits == 0) return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      while (i < text.len() && is_digit(text[i])) begin i++; exponent_digits++; end
      if (exponent_digits == 0) return 0;
    end
    return i == text.len();
  endfunction

  function automatic bit is_integer(string text);
    int i = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    if (i == text.len()) return 0;
    while (i < text.len()) begin
      if (!is_digit(text[i])) return 0;
      i++;
    end
    return 1;
  endfunction

  // a real number plusarg, or the default when absent; garbage is fatal
  task automatic real_plusarg(input string name, input real default_value, output real value);
    string text;
    value = default_value;
    if ($value$plusargs({name, "=%s"}, text)) begin
      if (!is_number(text)) $fatal(1, "plusarg +%s=%s does not parse as a number", name, text);
      value = text.atoreal();
    end
  endtask

  task automatic integer_plusarg(input string name, input int default_value, output int value);
    string text;
    value = default_value;
    if ($value$plusargs({name, "=%s"}, text)) begin
      if (!is_integer(text)) $fatal(1, "plusarg +%s=%s does not parse as an integer", name, text);
      value = text.atoi();
    end
  endtask

  // reader
  task automatic split(input string line);
    int start = -1;
    byte c;
    bit separator;
    token_count = 0;
    for (int i = 0; i <= line.len(); i++) begin
      c = (i < line.len()) ? line[i] : " ";
      separator = is_space(c) || c == "#";
      if (!separator && start < 0) start = i;
      if (separator && start >= 0) begin
        if (token_count < MAX_TOKENS) tokens[token_count] = line.substr(start, i - 1);
        token_count++;
        start = -1;
      end
      if (c == "#") break;
    end
  endtask

  // next line that holds anything, or 0 at the end of the file
  task automatic next_line(output bit found);
    string line;
    found = 0;
    while (!found) begin
      if ($fgets(line, params_fd) == 0) return;
      line_number++;
      split(line);
      found = token_count > 0;
    end
  endtask

  task automatic read_key(input string key);
    bit found;
    next_line(found);
    if (!found)
      $fatal(1, "%s: key '%s' missing at the end of the file", params_path, key);
    if (tokens[0] != key)
      $fatal(1, "%s line %0d: expected key '%s', found '%s'", params_path, line_number, key,
             tokens[0]);
  endtask

  // Icarus calls no method on an array element, so each token passes through text.
  task automatic read_numbers(input string key, input int count);
    string text;
    read_key(key);
    if (token_count - 1 != count)
      $fatal(1, "%s line %0d: key '%s' takes %0d values, found %0d", params_path, line_number,
             key, count, token_count - 1);
    for (int i = 0; i < count; i++) begin
      text = tokens[i + 1];
      if (!is_number(text))
        $fatal(1, "%s line %0d: value '%s' of key '%s' does not parse as a number", params_path,
               line_number, text, key);
      values[i] = text.atoreal();
    end
  endtask

  task automatic read_number(input string key, output real value);
    read_numbers(key, 1);
    value = values[0];
  endtask

  task automatic require(input bit condition, input string what);
    if (!condition) $fatal(1, "%s: %s", params_path, what);
  endtask

  // Icarus takes no array arguments, so a table arrives in values and the caller copies it
  task automatic read_rising_table(input string key);
    read_numbers(key, POINTS);
    for (int i = 1; i < POINTS; i++)
      if (values[i] <= values[i - 1])
        $fatal(1, "%s line %0d: %s must rise", params_path, line_number, key);
  endtask

  // Reads +params=FILE once; every block calls it, and the first call loads.
  task automatic load_params();
    bit found;
    if (loaded) return;
    if (!$value$plusargs("params=%s", params_path))
      $fatal(1, "no parameter file: give +params=FILE");
    params_fd = $fopen(params_path, "r");
    if (params_fd == 0) $fatal(1, "cannot open parameter file '%s'", params_path);
    line_number = 0;

    read_key("corner");
    if (token_count != 2)
      $fatal(1, "%s line %0d: key 'corner' takes one name, found %0d values", params_path,
             line_number, token_count - 1);
    corner = tokens[1];
    read_number("vdd_v", vdd_v);
    read_number("temp_c", temp_c);
    read_number("fref_hz", fref_hz);
    read_number("pfd_reset_s", pfd_reset_s);
    read_rising_table("cp_vctrl_v");
    for (int i = 0; i < POINTS; i++) cp_vctrl_v[i] = values[i];
    read_numbers("cp_up_a", POINTS);
    for (int i = 0; i < POINTS; i++) cp_up_a[i] = values[i];
    read_numbers("cp_dn_a", POINTS);
    for (int i = 0; i < POINTS; i++) cp_dn_a[i] = values[i];
    read_numbers("hold_levels_v", 3);
    for (int i = 0; i < 3; i++) hold_levels_v[i] = values[i];
    read_number("hold_tau_s", hold_tau_s);
    read_number("filter_r_ohm", filter_r_ohm);
    read_number("filter_c1_f", filter_c1_f);
    read_number("filter_c2_f", filter_c2_f);
    read_number("window_bottom_v", window_bottom_v);
    read_number("window_top_v", window_top_v);
    read_rising_table("ring_vctrl_v");
    for (int i = 0; i < POINTS; i++) ring_vctrl_v[i] = values[i];
    for (int band = 0; band < BANDS; band++) begin
      read_numbers("ring_band_hz", POINTS + 1);
      if (values[0] != band)
        $fatal(1, "%s line %0d: expected ring_band_hz for band %0d, found band '%s'",
               params_path, line_number, band, tokens[1]);
      for (int i = 0; i < POINTS; i++) ring_band_hz[band][i] = values[i + 1];
    end
    read_number("band_filtered_share", band_filtered_share);
    read_number("band_bypass_tau_s", band_bypass_tau_s);
    read_number("band_filter_tau_s", band_filter_tau_s);
    read_number("divider_fmax_hz", divider_fmax_hz);
    read_number("lock_window_delay_s", lock_window_delay_s);
    read_number("bias_settle_s", bias_settle_s);
    next_line(found);
    if (found)
      $fatal(1, "%s line %0d: unexpected key '%s' after bias_settle_s", params_path,
             line_number, tokens[0]);
    $fclose(params_fd);

    // values the model divides by or interpolates over
    require(fref_hz > 0 && pfd_reset_s > 0, "fref_hz and pfd_reset_s must be positive");
    require(hold_tau_s > 0 && filter_r_ohm > 0 && filter_c1_f > 0 && filter_c2_f > 0,
            "hold_tau_s and the filter's values must be positive");
    require(0 < hold_levels_v[0] && hold_levels_v[0] < hold_levels_v[1] && hold_levels_v[1] < hold_levels_v[2],
            "hold_levels_v must rise from bottom to top");
    require(window_top_v > window_bottom_v, "window_top_v must lie above window_bottom_v");
    require(divider_fmax_hz > 0 && lock_window_delay_s > 0 && bias_settle_s > 0,
            "divider_fmax_hz, lock_window_delay_s and bias_settle_s must be positive");
    require(band_filtered_share >= 0 && band_filtered_share <= 1,
            "band_filtered_share must lie between 0 and 1");
    require(band_bypass_tau_s > 0 && band_bypass_tau_s < band_filter_tau_s,
            "band_bypass_tau_s must be positive and shorter than band_filter_tau_s");
    loaded = 1;
  endtask

  // Tables: linear inside, the end segment's slope outside
  function automatic real line_through(real x, real x0, real x1, real y0, real y1);
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
  endfunction

  function automatic int cp_segment(real vctrl);
    int i = 0;
    while (i < POINTS - 2 && vctrl > cp_vctrl_v[i + 1]) i++;
    return i;
  endfunction

  function automatic int ring_segment(real vctrl);
    int i = 0;
    while (i < POINTS - 2 && vctrl > ring_vctrl_v[i + 1]) i++;
    return i;
  endfunction

  function automatic real pump_up_a(real vctrl);
    int i = cp_segment(vctrl);
    real current = line_through(vctrl, cp_vctrl_v[i], cp_vctrl_v[i + 1], cp_up_a[i],
                                cp_up_a[i + 1]);
    return (current > 0.0) ? current : 0.0;
  endfunction

  function automatic real pump_dn_a(real vctrl);
    int i = cp_segment(vctrl);
    real current = line_through(vctrl, cp_vctrl_v[i], cp_vctrl_v[i + 1], cp_dn_a[i],
                                cp_dn_a[i + 1]);
    return (current > 0.0) ? current : 0.0;
  endfunction

  // a band whose row is all zeros was not measured
  function automatic real ring_frequency_hz(int band, real vctrl, real scale);
    int i = ring_segment(vctrl);
    real frequency;
    if (ring_band_hz[band][0] == 0.0 && ring_band_hz[band][POINTS - 1] == 0.0)
      $fatal(1, "%s: band %0d was not measured, and the model reached it", params_path, band);
    frequency = scale * line_through(vctrl, ring_vctrl_v[i], ring_vctrl_v[i + 1],
                                     ring_band_hz[band][i], ring_band_hz[band][i + 1]);
    return (frequency > RING_FLOOR_HZ) ? frequency : RING_FLOOR_HZ;
  endfunction

  // a band's level: its frequency at the table's middle point
  function automatic real band_level_hz(int band);
    return ring_frequency_hz(band, ring_vctrl_v[POINTS / 2], 1.0);
  endfunction

  function automatic real hold_level_v(int level);
    return hold_levels_v[(level > 2) ? 2 : level];
  endfunction

  // Filter: R in series with C1, C2 in shunt, fed a constant current I for dt.
  // d = v2 - v1 relaxes to I R C1/(C1 + C2) with tau = R C1 C2/(C1 + C2),
  // and the charge C1 v1 + C2 v2 grows as I dt.
  function automatic real filter_tau_s();
    return filter_r_ohm * filter_c1_f * filter_c2_f / (filter_c1_f + filter_c2_f);
  endfunction

  function automatic real difference_after(real v1, real v2, real current, real dt);
    real settled = current * filter_r_ohm * filter_c1_f / (filter_c1_f + filter_c2_f);
    return settled + (v2 - v1 - settled) * $exp(-dt / filter_tau_s());
  endfunction

  function automatic real charge_after(real v1, real v2, real current, real dt);
    return filter_c1_f * v1 + filter_c2_f * v2 + current * dt;
  endfunction

  function automatic real c1_after(real v1, real v2, real current, real dt);
    return (charge_after(v1, v2, current, dt)
            - filter_c2_f * difference_after(v1, v2, current, dt)) / (filter_c1_f + filter_c2_f);
  endfunction

  function automatic real vctrl_after(real v1, real v2, real current, real dt);
    return (charge_after(v1, v2, current, dt)
            + filter_c1_f * difference_after(v1, v2, current, dt)) / (filter_c1_f + filter_c2_f);
  endfunction

endpackage
