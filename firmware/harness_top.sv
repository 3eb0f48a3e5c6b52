`timescale 1ps/1fs

// Bring-up harness: pll_ctrl around the real-number model, its APB driven from C++
module harness_top (
  input  logic        rst_n, psel, penable, pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  input  real         ring_scale, ring_force_hz,
  output logic        ref_clk, pready, pslverr, irq, pd,
  output logic [31:0] prdata,
  output logic [2:0]  band,
  output real         vctrl_v, ring_hz, reference_hz, window_bottom, window_top, fastest_hz
);
  import pll_model_pkg::*;

  logic       fb, late, early, hold;
  logic [1:0] hold_level;
  logic [2:0] p;
  logic [1:0] s;

  pll_ctrl control (
    .ref_clk, .rst_n, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
    .irq, .fb, .late, .early, .pd, .hold, .hold_level, .band, .p, .s
  );

  pll_model model (
    .ref_clk, .pd, .hold, .hold_level, .band, .p, .s, .fb, .out(), .late, .early,
    .ring_scale, .ring_force_hz, .vctrl_v, .ring_hz
  );

  // reference, edges timed from zero so that rounding does not add up
  initial begin
    load_params();
    reference_hz = fref_hz;
    window_bottom = window_bottom_v;
    window_top = window_top_v;
    fastest_hz = ring_frequency_hz(BANDS - 1, window_top_v, 1.0);
    ref_clk = 0;
    for (longint k = 1; ; k++) begin
      #(k * 0.5 / fref_hz * PS_PER_S - $realtime);
      ref_clk = !ref_clk;
    end
  end

endmodule
