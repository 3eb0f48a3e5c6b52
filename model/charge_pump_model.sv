`timescale 1ps/1fs

// Charge pump: table currents over vctrl, or the hold drive toward the selected level
module charge_pump_model (
  input  logic       up,
  input  logic       dn,
  input  logic       pd,
  input  logic       hold,
  input  logic [1:0] hold_level,
  input  real        vctrl_v,
  output real        pump_a
);
  import pll_model_pkg::*;

  // During hold the pump's own current flows into its dummy node.
  initial begin
    load_params();
    forever begin
      if (pd) pump_a = 0.0;
      else if (hold) begin
        if (hold_level == 2'd3) $fatal(1, "charge pump: hold_level 3 selects no level");
        pump_a = (hold_level_v(int'(hold_level)) - vctrl_v) / hold_r_ohm;
      end
      else pump_a = (up ? pump_up_a(vctrl_v) : 0.0) - (dn ? pump_dn_a(vctrl_v) : 0.0);
      @(up or dn or pd or hold or hold_level or vctrl_v);
    end
  end

endmodule
