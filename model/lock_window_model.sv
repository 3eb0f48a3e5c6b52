`timescale 1ps/1fs

// Lock window: the PFD's outputs sampled lock_window_delay_s after each input edge
module lock_window_model (
  input  logic ref_clk,
  input  logic fb,
  input  logic up,
  input  logic dn,
  output logic late,
  output logic early
);
  import pll_model_pkg::*;

  initial begin
    load_params();
    late = 0;
    early = 0;
  end

  always @(posedge ref_clk) begin
    #(lock_window_delay_s * PS_PER_S);
    late = up;
  end

  always @(posedge fb) begin
    #(lock_window_delay_s * PS_PER_S);
    early = dn;
  end

endmodule
