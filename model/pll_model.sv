`timescale 1ps/1fs

// Real-number model of the PLL's analog part
module pll_model (
  input  logic       ref_clk,
  input  logic       pd,
  input  logic       hold,
  input  logic [1:0] hold_level,
  input  logic [2:0] band,
  input  logic [2:0] p,
  input  logic [1:0] s,
  output logic       fb,
  output logic       out,
  output logic       late,
  output logic       early,
  input  real        ring_scale,
  input  real        ring_force_hz,
  output real        vctrl_v,
  output real        ring_hz
);
  import pll_model_pkg::*;

  logic bias_up, up, dn, ring;
  real  pump_a, hold_a, filter_a, c1_v, current_a, solved_s;

  initial load_params();

  bias_gen_model bias (.pd, .bias_up);

  pfd_model pfd (.ref_clk, .fb, .up, .dn);

  charge_pump_model pump (.up, .dn, .pd, .hold, .vctrl_v, .pump_a);

  vhold_gen_model hold_gen (.pd, .hold, .hold_level, .vctrl_v, .c1_v, .hold_a);

  assign filter_a = pump_a + hold_a;

  loop_filter_model filter (.pump_a(filter_a), .hold, .vctrl_v, .c1_v, .current_a, .solved_s);

  ring_vco_model vco (.bias_up, .hold, .band, .vctrl_v, .c1_v, .current_a, .solved_s,
                      .ring_scale, .ring_force_hz, .ring, .ring_hz);

  divider_model divider (.ring, .p, .s, .fb);

  divide2_model divide2 (.ring, .out);

  lock_window_model window (.ref_clk, .fb, .up, .dn, .late, .early);

endmodule
