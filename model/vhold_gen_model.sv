`timescale 1ps/1fs

// Hold-level generator: during hold, vctrl approaches the selected level in one time constant
module vhold_gen_model (
  input  logic       pd,
  input  logic       hold,
  input  logic [1:0] hold_level,
  input  real        vctrl_v,
  input  real        c1_v,
  output real        hold_a
);
  import pll_model_pkg::*;

  // The generator senses vctrl through the pump's hold switch, so the model sets
  // the current that moves vctrl itself at (level - vctrl) / hold_tau_s. It covers
  // C2 and what the filter's resistor carries on to C1.
  initial begin
    load_params();
    forever begin
      if (pd || !hold) hold_a = 0.0;
      else begin
        if (hold_level == 2'd3) $fatal(1, "vhold_gen: hold_level 3 selects no level");
        hold_a = (hold_level_v(int'(hold_level)) - vctrl_v) * filter_c2_f / hold_tau_s
                 + (vctrl_v - c1_v) / filter_r_ohm;
      end
      @(pd or hold or hold_level or vctrl_v or c1_v);
    end
  end

endmodule
