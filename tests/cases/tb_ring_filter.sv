`timescale 1ps/1fs

// Ring model alone, its band and hold set from a schedule, for tests/test_model_sv.py.
// Each schedule line is "time_s band hold sample"; a line with sample 1 prints the
// ring's next edge and the frequency that edge set.
module tb_ring_filter;
  import pll_model_pkg::*;

  logic       bias_up = 0;
  logic       hold = 0;
  logic [2:0] band = 0;
  logic       ring;
  real        vctrl_v, ring_hz;

  ring_vco_model vco (.bias_up, .hold, .band, .vctrl_v, .c1_v(vctrl_v), .current_a(0.0),
                      .solved_s(0.0), .ring_scale(1.0), .ring_force_hz(0.0), .ring, .ring_hz);

  initial begin
    string path;
    int    fd, band_value, hold_value, sample, lines;
    real   time_s, edge_s;
    load_params();
    real_plusarg("vctrl", 0.9, vctrl_v);
    if (!$value$plusargs("schedule=%s", path)) $fatal(1, "no schedule: give +schedule=FILE");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open schedule '%s'", path);
    $display("edge_s ring_hz");

    // the ring starts after the first line, which sets its band at time zero
    lines = 0;
    while ($fscanf(fd, "%f %d %d %d", time_s, band_value, hold_value, sample) == 4) begin
      if (time_s * PS_PER_S < $realtime)
        $fatal(1, "schedule line %0d at %g s lies before the last", lines + 1, time_s);
      if (time_s * PS_PER_S > $realtime) #(time_s * PS_PER_S - $realtime);
      band = 3'(band_value);
      hold = hold_value != 0;
      if (lines == 0) bias_up = 1;
      lines++;
      if (sample != 0) begin
        @(ring);
        edge_s = $realtime / PS_PER_S;
        #1;
        $display("%.15e %.15e", edge_s, ring_hz);
      end
    end
    if (!$feof(fd)) $fatal(1, "schedule line %0d does not parse", lines + 1);
    $finish;
  end

endmodule
