`timescale 1ps/1fs

// Charge pump: table currents over vctrl, none into the filter during hold
module charge_pump_model (
  input  logic       up,
  input  logic       dn,
  input  logic       pd,
  input  logic       hold,
  input  real        vctrl_v,
  output real        pump_a
);
  import pll_model_pkg::*;

  // During hold the pump's own current flows into its dummy node.
  initial begin
    load_params();
    forever begin
      if (pd || hold) pump_a = 0.0;
      else pump_a = (up ? pump_up_a(vctrl_v) : 0.0) - (dn ? pump_dn_a(vctrl_v) : 0.0);
      @(up or dn or pd or hold or vctrl_v);
    end
  end

endmodule
