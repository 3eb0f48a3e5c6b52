`timescale 1ps/1fs

// Ring oscillator: each edge reads vctrl and sets the next half period from the table
module ring_vco_model (
  input  logic       bias_up,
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

  real next_edge_s;

  function automatic real frequency_hz(real now_s);
    if (ring_force_hz > 0.0) return ring_force_hz;
    return ring_frequency_hz(int'(band), vctrl_after(c1_v, vctrl_v, current_a, now_s - solved_s),
                             ring_scale);
  endfunction

  // Edges are timed from their ideal instants, so rounding to 1 fs does not add up.
  initial begin
    load_params();
    ring = 0;
    ring_hz = 0.0;
    forever begin
      wait (bias_up);
      next_edge_s = $realtime / PS_PER_S;
      while (bias_up) begin
        ring_hz = frequency_hz($realtime / PS_PER_S);
        next_edge_s += 0.5 / ring_hz;
        #(next_edge_s * PS_PER_S - $realtime);
        if (bias_up) ring = !ring;
      end
      ring = 0;
      ring_hz = 0.0;
    end
  end

endmodule
