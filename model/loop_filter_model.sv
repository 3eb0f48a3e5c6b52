`timescale 1ps/1fs

// Loop filter, solved exactly for the current held since the last event
module loop_filter_model (
  input  real  pump_a,
  input  logic hold,
  output real  vctrl_v,    // C2, at solved_s
  output real  c1_v,       // C1, at solved_s
  output real  current_a,  // into vctrl since solved_s
  output real  solved_s
);
  import pll_model_pkg::*;

  localparam real HOLD_STEP_S = 20.0e-12;

  event hold_step;

  task automatic solve_to_now();
    real now_s = $realtime / PS_PER_S;
    real dt = now_s - solved_s;
    real v1 = c1_v;
    real v2 = vctrl_v;
    if (dt > 0.0) begin
      c1_v = c1_after(v1, v2, current_a, dt);
      vctrl_v = vctrl_after(v1, v2, current_a, dt);
      solved_s = now_s;
    end
  endtask

  initial begin
    real vctrl0, c1_v0;
    load_params();
    real_plusarg("vctrl0", 0.0, vctrl0);
    // C1 may start apart from C2, as a transistor run's filter does after pump pulses
    real_plusarg("c1_v0", vctrl0, c1_v0);
    c1_v = c1_v0;
    vctrl_v = vctrl0;
    current_a = pump_a;
    solved_s = $realtime / PS_PER_S;
    forever begin
      @(pump_a or hold_step);
      solve_to_now();
      current_a = pump_a;
    end
  end

  // The hold current follows vctrl, so we take it afresh at least every 20 ps.
  always begin
    wait (hold);
    #(HOLD_STEP_S * PS_PER_S);
    -> hold_step;
  end

endmodule
