// Power-up, band search, acquisition and lock
module sequencer #(
  parameter int unsigned ACQUIRE_WINDOWS = 32
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       start_calibration,
  input  logic       manual,
  input  logic [7:0] bias_wait,
  output logic       search_run,
  input  logic       search_done,
  input  logic       search_failed,
  output logic       lock_run,
  input  logic       window_done,
  input  logic       lock_locked,
  input  logic       lock_lost,
  output logic       pd,
  output logic       hold,
  output logic [2:0] state,
  output logic       calibration_done,
  output logic       calibration_failed,
  output logic       lost_event
);

  localparam logic [2:0] OFF       = 3'd0;
  localparam logic [2:0] BIAS_WAIT = 3'd1;
  localparam logic [2:0] SEARCH    = 3'd2;
  localparam logic [2:0] ACQUIRE   = 3'd3;
  localparam logic [2:0] LOCKED    = 3'd4;
  localparam logic [2:0] FAILED    = 3'd5;

  logic [2:0] next;
  logic [7:0] wait_cycles;
  logic [4:0] windows;
  logic       restart;

  assign restart = (state == OFF && enable) || (state != OFF && start_calibration);

  always_comb begin
    next = state;
    if (!enable) begin
      next = OFF;
    end else if (restart) begin
      next = BIAS_WAIT;
    end else begin
      case (state)
        BIAS_WAIT:
          if (wait_cycles >= bias_wait) next = manual ? ACQUIRE : SEARCH;
        SEARCH:
          if (search_done) next = search_failed ? FAILED : ACQUIRE;
        ACQUIRE:
          if (lock_locked)                                          next = LOCKED;
          else if (window_done && windows == 5'(ACQUIRE_WINDOWS - 1)) next = FAILED;
        LOCKED:
          if (lock_lost) next = manual ? ACQUIRE : SEARCH;
        default: ;
      endcase
    end
  end

  // Outputs to the analog part are decoded from the next state and registered, so that
  // a change of state code never glitches pd or hold.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state              <= OFF;
      pd                 <= 1'b1;
      hold               <= 1'b1;
      search_run         <= 1'b0;
      lock_run           <= 1'b0;
      wait_cycles        <= '0;
      windows            <= '0;
      calibration_done   <= 1'b0;
      calibration_failed <= 1'b0;
      lost_event         <= 1'b0;
    end else begin
      state      <= next;
      pd         <= next == OFF;
      hold       <= next == OFF || next == BIAS_WAIT || next == SEARCH;
      search_run <= next == SEARCH;
      lock_run   <= next == ACQUIRE || next == LOCKED;
      lost_event <= state == LOCKED && next != LOCKED && enable && !restart;

      if (state == BIAS_WAIT && !restart) wait_cycles <= wait_cycles + 8'd1;
      else                                wait_cycles <= '0;

      if (state == ACQUIRE && next == ACQUIRE) begin
        if (window_done) windows <= windows + 5'd1;
      end else begin
        windows <= '0;
      end

      if (next == OFF || next == BIAS_WAIT || next == SEARCH) begin
        calibration_done   <= 1'b0;
        calibration_failed <= 1'b0;
      end
      if (state != ACQUIRE && next == ACQUIRE) calibration_done <= 1'b1;
      if (state != FAILED && next == FAILED)   calibration_failed <= 1'b1;
    end
  end

endmodule
