`timescale 1ps/1fs

// Bias generator: currents up bias_settle_s after pd falls
module bias_gen_model (
  input  logic pd,
  output logic bias_up
);
  import pll_model_pkg::*;

  int unsigned release_count = 0;

  task automatic settle(input int unsigned ticket);
    #(bias_settle_s * PS_PER_S);
    if (ticket == release_count && pd === 1'b0) bias_up = 1;
  endtask

  // A pd low from time zero means the bias settled before the run, as in a step run.
  initial begin
    load_params();
    bias_up = (pd === 1'b0);
  end

  always @(pd) begin
    release_count++;
    if (pd !== 1'b0) bias_up = 0;
    else if ($realtime == 0) bias_up = 1;
    else fork settle(release_count); join_none
  end

endmodule
