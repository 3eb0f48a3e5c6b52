`timescale 1ps/1fs

// Loop testbench: a cold start through the logic, or a phase step on the loop alone
module tb_loop;
  import pll_model_pkg::*;

  localparam logic [7:0] CTRL = 8'h00;
  localparam logic [7:0] DIVIDE = 8'h04;
  localparam logic [7:0] STATUS = 8'h0C;
  localparam real REF_START_S = 10.0e-9;

  // plusargs
  string mode, out_path;
  int    modulus, step_band, fb_first;
  real   stop_us, vctrl0, step_s;
  bit    cold = 0;

  // logic
  logic        ref_clk = 0;
  logic        rst_n;
  logic        psel = 0, penable = 0, pwrite = 0;
  logic [7:0]  paddr = 0;
  logic [31:0] pwdata = 0;
  logic [31:0] prdata;
  logic        pready, pslverr, irq;
  logic        ctrl_pd, ctrl_hold;
  logic [1:0]  ctrl_hold_level;
  logic [2:0]  ctrl_band, ctrl_p;
  logic [1:0]  ctrl_s;

  // model
  logic [2:0]  step_p = 0;
  logic [1:0]  step_s_bits = 0;
  logic        model_pd, model_hold;
  logic [1:0]  model_hold_level;
  logic [2:0]  model_band, model_p;
  logic [1:0]  model_s;
  logic        fb, out, late, early;
  real         vctrl_v, ring_hz;

  assign model_pd = cold ? ctrl_pd : 1'b0;
  assign model_hold = cold ? ctrl_hold : 1'b0;
  assign model_hold_level = cold ? ctrl_hold_level : 2'd1;
  assign model_band = cold ? ctrl_band : step_band[2:0];
  assign model_p = cold ? ctrl_p : step_p;
  assign model_s = cold ? ctrl_s : step_s_bits;

  pll_ctrl control (
    .ref_clk, .rst_n, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
    .irq, .fb, .late, .early, .pd(ctrl_pd), .hold(ctrl_hold), .hold_level(ctrl_hold_level),
    .band(ctrl_band), .p(ctrl_p), .s(ctrl_s)
  );

  pll_model model (
    .ref_clk, .pd(model_pd), .hold(model_hold), .hold_level(model_hold_level),
    .band(model_band), .p(model_p), .s(model_s), .fb, .out, .late, .early,
    .ring_scale(1.0), .ring_force_hz(0.0), .vctrl_v, .ring_hz
  );

  // reference
  task automatic run_reference(input real first_edge_s);
    real period_s = 1.0 / fref_hz;
    for (longint k = 0; ; k++) begin
      #((first_edge_s + k * period_s) * PS_PER_S - $realtime);
      ref_clk = 1;
      #((first_edge_s + (k + 0.5) * period_s) * PS_PER_S - $realtime);
      ref_clk = 0;
    end
  endtask

  // APB, driven on the falling edge and sampled on the rising one
  task automatic apb_transfer(input bit write, input logic [7:0] address,
                              input logic [31:0] data, output logic [31:0] read_data);
    @(negedge ref_clk);
    psel = 1;
    penable = 0;
    pwrite = write;
    paddr = address;
    pwdata = data;
    @(negedge ref_clk);
    penable = 1;
    @(posedge ref_clk);
    read_data = prdata;
    if (pslverr)
      $fatal(1, "APB %s at 0x%02x gave PSLVERR", write ? "write" : "read", address);
  endtask

  task automatic apb_write(input logic [7:0] address, input logic [31:0] data);
    logic [31:0] unused;
    apb_transfer(1, address, data, unused);
  endtask

  task automatic apb_read(input logic [7:0] address, output logic [31:0] data);
    apb_transfer(0, address, 32'h0, data);
  endtask

  // output lines
  int  out_fd;
  bit  recording = 0;
  real t0_s = 0.0;
  real last_fb_s = -1.0;
  bit  fb_seen = 0;
  logic [3:0] state = 0;
  logic       locked = 0;

  bit  pending = 0;
  real pending_s, pending_vctrl, pending_ring_hz;
  int  pending_band, pending_state, pending_locked, pending_hold;

  task automatic write_line(input bit known, input real error_s);
    string error_text = "nan";
    if (known) error_text = $sformatf("%.6e", error_s);
    $fdisplay(out_fd, "%.9e %s %.6f %.6e %0d %0d %0d %0d", pending_s - t0_s, error_text,
              pending_vctrl, pending_ring_hz, pending_band, pending_state, pending_locked, pending_hold);
    pending = 0;
  endtask

  // A line waits for the first fb edge after its reference edge, or for the next
  // reference edge; an fb edge more than a reference period away counts as none.
  always @(posedge fb) begin
    real now_s;
    now_s = $realtime / PS_PER_S;
    if (pending) begin
      if (fb_seen && pending_s - last_fb_s < now_s - pending_s) write_line(1, last_fb_s - pending_s);
      else write_line(1, now_s - pending_s);
    end
    last_fb_s = now_s;
    fb_seen = 1;
  end

  always @(posedge ref_clk) begin
    real now_s;
    now_s = $realtime / PS_PER_S;
    if (pending)
      write_line(fb_seen && pending_s - last_fb_s <= 1.0 / fref_hz, last_fb_s - pending_s);
    if (recording && now_s > t0_s) begin
      // we sample a femtosecond late, once the model has answered this edge
      #(1.0e-3);
      pending_s = now_s;
      pending_vctrl = vctrl_v;
      pending_ring_hz = ring_hz;
      pending_band = int'(model_band);
      pending_state = int'(state);
      pending_locked = int'(locked);
      pending_hold = int'(model_hold);
      pending = 1;
    end
  end

  // runs
  task automatic poll_status();
    logic [31:0] word;
    forever begin
      apb_read(STATUS, word);
      state = word[7:4];
      locked = word[0];
    end
  endtask

  task automatic cold_start();
    logic [31:0] ctrl;

    // an edge on rst_n, so the logic's asynchronous reset acts at once
    rst_n = 1;
    #1;
    rst_n = 0;
    fork run_reference(REF_START_S); join_none
    repeat (4) @(posedge ref_clk);
    @(negedge ref_clk);
    rst_n = 1;

    apb_write(DIVIDE, modulus);
    apb_read(CTRL, ctrl);
    apb_write(CTRL, ctrl | 32'h1);
    t0_s = $realtime / PS_PER_S;
    recording = 1;
    fork poll_status(); join_none
  endtask

  task automatic step_run();
    real ring_start_hz = ring_frequency_hz(step_band, vctrl0, 1.0);
    real first_fb_s = (fb_first - 0.5) / ring_start_hz;
    real first_ref_s = first_fb_s - step_s;
    if (ring_start_hz > divider_fmax_hz)
      $fatal(1, "step run: the ring at %.4f V runs at %.4g Hz, above divider_fmax_hz", vctrl0,
             ring_start_hz);
    if (first_ref_s <= 0.0)
      $fatal(1, "step run: the first reference edge would come at %.4g s; raise +fb_first",
             first_ref_s);
    rst_n = 0;
    step_p = 3'(modulus / 4);
    step_s_bits = 2'(modulus % 4);
    t0_s = 0.0;
    recording = 1;
    fork run_reference(first_ref_s); join_none
  endtask

  initial begin
    load_params();
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "tb_loop: give +mode=cold or +mode=step");
    if (mode != "cold" && mode != "step")
      $fatal(1, "tb_loop: +mode=%s is neither cold nor step", mode);
    cold = mode == "cold";
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "tb_loop: give +out=FILE");
    if (!$test$plusargs("n=")) $fatal(1, "tb_loop: give +n=N");
    integer_plusarg("n", 0, modulus);
    if (modulus < 12 || modulus > 19) $fatal(1, "tb_loop: +n=%0d lies outside 12 to 19", modulus);
    if (!$test$plusargs("stop_us=")) $fatal(1, "tb_loop: give +stop_us=T");
    real_plusarg("stop_us", 0.0, stop_us);
    if (stop_us <= 0.0) $fatal(1, "tb_loop: +stop_us must be positive");
    if (!cold) begin
      if (!$test$plusargs("band=") || !$test$plusargs("step_s="))
        $fatal(1, "tb_loop: a step run needs +band=B and +step_s=S");
      integer_plusarg("band", 0, step_band);
      if (step_band < 0 || step_band > 7) $fatal(1, "tb_loop: +band=%0d lies outside 0 to 7", step_band);
      real_plusarg("step_s", 0.0, step_s);
      real_plusarg("vctrl0", 0.0, vctrl0);
      integer_plusarg("fb_first", modulus, fb_first);
    end

    out_fd = $fopen(out_path, "w");
    if (out_fd == 0) $fatal(1, "tb_loop: cannot write '%s'", out_path);
    $fdisplay(out_fd, "time_s phase_error_s vctrl_v ring_hz band state locked hold");

    if (cold) cold_start();
    else step_run();
    #(stop_us * 1.0e-6 * PS_PER_S);
    $fclose(out_fd);
    $finish;
  end

endmodule
