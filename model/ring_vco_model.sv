`timescale 1ps/1fs

// Ring oscillator: each edge reads vctrl and sets the next half period from the table
module ring_vco_model (
  input  logic       bias_up,
  input  logic       hold,
  input  logic [2:0] band,
  input  real        vctrl_v,       // filter state at solved_s
  input  real        c1_v,
  input  real        current_a,
  input  real        solved_s,
  input  real        ring_scale,
  input  real        ring_force_hz,
  output logic       ring,
  output real        ring_hz
);
  import pll_model_pkg::*;

  localparam real START_DELAY_PS = 0.001;

  real next_edge_s;
  bit  running = 0;

  // band filters
  // level_hz is the band level that vbn and vbp hold, counted as a band's frequency at
  // mid-window. It relaxes toward the selected band's own level, through the bypass
  // while hold is high and through the filters' RC while hold is low.
  real level_hz, level_s;
  int  filter_band;
  bit  bypassed;

  function automatic real filter_tau_s();
    return bypassed ? band_bypass_tau_s : band_filter_tau_s;
  endfunction

  function automatic real level_at(real now_s);
    real target_hz = band_level_hz(filter_band);
    return target_hz + (level_hz - target_hz) * $exp(-(now_s - level_s) / filter_tau_s());
  endfunction

  // The unfiltered share, the fine current among it, moves with the band bits at once.
  // The filtered share scales with the held level over the band's own.
  function automatic real frequency_hz(real now_s);
    real settled_hz;
    if (ring_force_hz > 0.0) return ring_force_hz;
    settled_hz = ring_frequency_hz(filter_band,
                                   vctrl_after(c1_v, vctrl_v, current_a, now_s - solved_s),
                                   ring_scale);
    return settled_hz * (1.0 + band_filtered_share
                               * (level_at(now_s) / band_level_hz(filter_band) - 1.0));
  endfunction

  // Each change of band or bypass first carries the level to now under the old ones.
  always @(band or hold) begin
    if (running) begin
      level_hz = level_at($realtime / PS_PER_S);
      level_s = $realtime / PS_PER_S;
    end
    filter_band = int'(band);
    bypassed = hold;
  end

  // Edges are timed from their ideal instants, so rounding to 1 fs does not add up.
  // A testbench may set the band at time zero after bias_up rises there, so the ring
  // reads its inputs 1 fs after bias_up; its edges keep their instants. It starts with
  // its filters settled, since hold is high from reset through the bias wait, 1 us
  // against the bypass's tens of nanoseconds.
  initial begin
    load_params();
    ring = 0;
    ring_hz = 0.0;
    forever begin
      wait (bias_up);
      next_edge_s = $realtime / PS_PER_S;
      #(START_DELAY_PS);
      filter_band = int'(band);
      bypassed = hold;
      level_hz = band_level_hz(filter_band);
      level_s = next_edge_s;
      running = 1;
      while (bias_up) begin
        ring_hz = frequency_hz($realtime / PS_PER_S);
        next_edge_s += 0.5 / ring_hz;
        #(next_edge_s * PS_PER_S - $realtime);
        if (bias_up) ring = !ring;
      end
      running = 0;
      ring = 0;
      ring_hz = 0.0;
    end
  end

endmodule
