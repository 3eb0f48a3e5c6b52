`timescale 1ps/1fs

// Tri-state phase-frequency detector, reset pfd_reset_s after both outputs are high
module pfd_model (
  input  logic ref_clk,
  input  logic fb,
  output logic up,
  output logic dn
);
  import pll_model_pkg::*;

  logic reset;

  initial begin
    load_params();
    up = 0;
    dn = 0;
    reset = 0;
  end

  always @(posedge ref_clk or posedge reset)
    if (reset) up <= 0;
    else up <= 1;

  always @(posedge fb or posedge reset)
    if (reset) dn <= 0;
    else dn <= 1;

  // reset follows up && dn through the delay, so it also stays high that long after the
  // outputs clear and swallows an edge then
  always begin
    wait (up && dn);
    #(pfd_reset_s * PS_PER_S);
    reset = 1;
    wait (!up && !dn);
    #(pfd_reset_s * PS_PER_S);
    reset = 0;
  end

endmodule
