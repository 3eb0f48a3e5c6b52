`timescale 1ps/1fs

// Block testbench for the model's tests
module tb_blocks;
  import pll_model_pkg::*;

  string test;

  // pump and filter alone; their hold also reaches the model
  logic       pump_up = 0, pump_dn = 0, pump_pd = 0, pump_hold = 0;
  logic [1:0] pump_level = 2'd1;
  real        drive_a = 0.0, pump_a, hold_a, filter_a, filter_vctrl_v, filter_c1_v, filter_current_a,
              filter_solved_s;
  bit         pump_drives = 0;

  charge_pump_model pump (
    .up(pump_up), .dn(pump_dn), .pd(pump_pd), .hold(pump_hold), .vctrl_v(filter_vctrl_v), .pump_a
  );

  vhold_gen_model hold_gen (
    .pd(pump_pd), .hold(pump_hold), .hold_level(pump_level), .vctrl_v(filter_vctrl_v),
    .c1_v(filter_c1_v), .hold_a
  );

  assign filter_a = pump_drives ? pump_a + hold_a : drive_a;

  loop_filter_model filter (
    .pump_a(filter_a), .hold(pump_hold), .vctrl_v(filter_vctrl_v), .c1_v(filter_c1_v),
    .current_a(filter_current_a), .solved_s(filter_solved_s)
  );

  // divider through the whole model, with the ring forced
  logic       ref_clk = 0, pd = 0;
  logic [2:0] band = 0, p = 0;
  logic [1:0] s = 0;
  logic       fb, out, late, early;
  real        force_hz = 0.0;
  real        vctrl_v, ring_hz;

  pll_model model (
    .ref_clk, .pd, .hold(pump_hold), .hold_level(pump_level), .band, .p, .s, .fb, .out, .late,
    .early, .ring_scale(1.0), .ring_force_hz(force_hz), .vctrl_v, .ring_hz
  );

  // PFD alone
  logic pfd_ref = 0, pfd_fb = 0, up, dn;

  pfd_model pfd (.ref_clk(pfd_ref), .fb(pfd_fb), .up, .dn);

  function automatic real now_s();
    return $realtime / PS_PER_S;
  endfunction

  task automatic wait_until(input real time_s);
    #(time_s * PS_PER_S - $realtime);
  endtask

  // divider: fb edges with the ring forced to +force_hz=F at N from +n=N
  task automatic divider_test();
    int modulus;
    integer_plusarg("n", 19, modulus);
    real_plusarg("force_hz", 1.0e9, force_hz);
    p = 3'(modulus / 4);
    s = 2'(modulus % 4);
    $display("edge rise_s fall_s");
    for (int k = 0; k < 6; k++) begin
      real rise_s, fall_s;
      @(posedge fb);
      rise_s = now_s();
      @(negedge fb);
      fall_s = now_s();
      $display("%0d %.15e %.15e", k, rise_s, fall_s);
    end
  endtask

  // PFD: reference and feedback edges at the offsets below, 20 ns apart
  task automatic pfd_test();
    real lags[4] = '{2.0e-9, -3.0e-9, 0.0, 0.25e-9};
    $display("lag_s up_s dn_s overlap_s");
    for (int k = 0; k < 4; k++) begin
      real start_s = 20.0e-9 * (k + 1);
      real up_rise, up_fall, dn_rise, dn_fall;
      fork
        begin
          wait_until(start_s);
          pfd_ref = 1;
          wait_until(start_s + 5.0e-9);
          pfd_ref = 0;
        end
        begin
          wait_until(start_s + lags[k]);
          pfd_fb = 1;
          wait_until(start_s + lags[k] + 5.0e-9);
          pfd_fb = 0;
        end
        begin
          @(posedge up) up_rise = now_s();
          @(negedge up) up_fall = now_s();
        end
        begin
          @(posedge dn) dn_rise = now_s();
          @(negedge dn) dn_fall = now_s();
        end
      join
      $display("%.6e %.15e %.15e %.15e", lags[k], up_fall - up_rise, dn_fall - dn_rise,
               ((up_fall < dn_fall) ? up_fall : dn_fall) - ((up_rise > dn_rise) ? up_rise : dn_rise));
    end
  endtask

  // filter: a constant current in each segment, the state printed at every change
  task automatic filter_test();
    real currents[5] = '{35.2e-6, 0.0, -35.2e-6, 12.0e-6, -5.0e-6};
    real durations[5] = '{5.0e-9, 30.0e-9, 2.0e-9, 100.0e-9, 200.0e-9};
    real time_s = 0.0;
    $display("time_s current_a vctrl_v c1_v");
    for (int k = 0; k < 5; k++) begin
      drive_a = currents[k];
      #(1.0e-3);
      $display("%.15e %.6e %.15e %.15e", filter_solved_s, filter_current_a, filter_vctrl_v,
               filter_c1_v);
      time_s += durations[k];
      wait_until(time_s);
    end
    drive_a = 0.0;
    #(1.0e-3);
    $display("%.15e %.6e %.15e %.15e", filter_solved_s, filter_current_a, filter_vctrl_v,
             filter_c1_v);
  endtask

  // hold: vctrl pulled from +vctrl0 to the level of +level=L, sampled every nanosecond
  task automatic hold_test();
    int level;
    integer_plusarg("level", 1, level);
    pump_level = 2'(level);
    pump_drives = 1;
    pump_hold = 1;
    $display("time_s vctrl_v c1_v");
    for (int k = 0; k <= 400; k += 10) begin
      wait_until(k * 1.0e-9 + 1.0e-15);
      $display("%.15e %.15e %.15e", filter_solved_s, filter_vctrl_v, filter_c1_v);
    end
  endtask

  initial begin
    load_params();
    if (!$value$plusargs("test=%s", test)) $fatal(1, "tb_blocks: give +test=NAME");
    case (test)
      "divider": divider_test();
      "pfd": pfd_test();
      "filter": filter_test();
      "hold": hold_test();
      default: $fatal(1, "tb_blocks: no test named '%s'", test);
    endcase
    $finish;
  end

endmodule
