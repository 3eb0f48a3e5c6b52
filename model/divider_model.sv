`timescale 1ps/1fs

// Pulse-swallow divider: 4/5 prescaler, swallow counter and program counter, N = 4P + S
module divider_model (
  input  logic       ring,
  input  logic [2:0] p,
  input  logic [1:0] s,
  output logic       fb
);
  import pll_model_pkg::*;

  int  first_edge;        // counted edge that brings the first fb; 0 takes N then
  int  counted = 0;
  bit  running = 0;
  int  prescaler_count;   // ring edges into the prescaler's present cycle
  int  swallow_count;     // mc while not zero
  int  program_count;     // fb at its terminal count
  real last_edge_s = -1.0;
  bit  skip = 0;

  initial begin
    load_params();
    integer_plusarg("fb_first", 0, first_edge);
    if ($test$plusargs("fb_first=") && first_edge < 1)
      $fatal(1, "divider: +fb_first=%0d, the first fb needs a ring edge of at least 1", first_edge);
    fb = 0;
  end

  function automatic int prescaler_modulus();
    return (swallow_count != 0) ? 5 : 4;
  endfunction

  task automatic reload();
    program_count = int'(p);
    swallow_count = int'(s);
    prescaler_count = 0;
    fb = 1;
  endtask

  task automatic count_edge();
    if (!running) begin
      if (first_edge == 0) first_edge = 4 * int'(p) + int'(s);
      counted++;
      if (counted == first_edge) begin
        running = 1;
        reload();
      end
    end
    else begin
      prescaler_count++;
      if (prescaler_count == prescaler_modulus()) begin
        prescaler_count = 0;
        fb = 0;
        program_count = (program_count - 1) & 7;
        if (swallow_count != 0) swallow_count--;
        if (program_count == 0) reload();
      end
    end
  endtask

  // Above divider_fmax_hz the prescaler misses every second edge.
  always @(posedge ring) begin
    real now_s;
    now_s = $realtime / PS_PER_S;
    if (now_s - last_edge_s < 1.0 / divider_fmax_hz) skip = !skip;
    else skip = 0;
    last_edge_s = now_s;
    if (!skip) count_edge();
  end

endmodule
