// Lock and loss of lock, from fb counts and phase flags over back-to-back windows
module lock_detect #(
  parameter logic [5:0] TARGET       = 6'd32,
  parameter int unsigned GOOD_WINDOWS = 4,
  parameter int unsigned FLAG_LIMIT   = 4
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       run,
  input  logic       late,
  input  logic       early,
  output logic       count_run,
  input  logic       count_gate,
  input  logic       count_last_cycle,
  input  logic       count_done,
  input  logic [5:0] count,
  output logic       window_done,
  output logic       locked,
  output logic       lost
);

  logic       late_sampled;
  logic       early_sync;
  logic       flag;
  logic [2:0] flagged_cycles;
  logic [2:0] flagged_sum;
  logic [2:0] window_flags;
  logic [2:0] good_windows;
  logic       good;
  logic       bad;

  // phase flags; early comes from the fb domain
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) late_sampled <= 1'b0;
    else        late_sampled <= late;
  end

  synchroniser early_sync_flops (
    .clk  (clk),
    .rst_n(rst_n),
    .d    (early),
    .q    (early_sync)
  );

  assign flag        = count_gate && (late_sampled || early_sync);
  assign flagged_sum = (flag && flagged_cycles != 3'(FLAG_LIMIT)) ? flagged_cycles + 3'd1 : flagged_cycles;

  // The tally of a window is kept until its count arrives, some cycles into the next window.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      flagged_cycles <= '0;
      window_flags   <= '0;
    end else if (!count_gate) begin
      flagged_cycles <= '0;
    end else if (count_last_cycle) begin
      flagged_cycles <= '0;
      window_flags   <= flagged_sum;
    end else begin
      flagged_cycles <= flagged_sum;
    end
  end

  assign good = count == TARGET && window_flags == '0;
  assign bad  = count > TARGET + 6'd1 || count < TARGET - 6'd1 || window_flags >= 3'(FLAG_LIMIT);

  // Windows stop on the edge that raises lost and stay stopped while it is high, so that
  // after a loss the counter is armed again only by its next owner.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count_run    <= 1'b0;
      good_windows <= '0;
      window_done  <= 1'b0;
      locked       <= 1'b0;
      lost         <= 1'b0;
    end else begin
      window_done <= 1'b0;
      lost        <= 1'b0;

      if (!run) begin
        count_run    <= 1'b0;
        good_windows <= '0;
        locked       <= 1'b0;
      end else if (lost) begin
        count_run <= 1'b0;
      end else begin
        count_run <= 1'b1;
        if (count_done) begin
          window_done <= 1'b1;
          if (locked) begin
            if (bad) begin
              count_run    <= 1'b0;
              locked       <= 1'b0;
              lost         <= 1'b1;
              good_windows <= '0;
            end
          end else if (!good) begin
            good_windows <= '0;
          end else if (good_windows == 3'(GOOD_WINDOWS - 1)) begin
            locked <= 1'b1;
          end else begin
            good_windows <= good_windows + 3'd1;
          end
        end
      end
    end
  end

endmodule
