// Lock and loss of lock, from fb counts and phase flags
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
  output logic       count_start,
  input  logic       count_gate,
  input  logic       count_done,
  input  logic [5:0] count,
  output logic       window_done,
  output logic       locked,
  output logic       lost
);

  logic       late_sampled;
  logic       early_sync;
  logic       waiting;
  logic [2:0] flagged_cycles;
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

  assign good = count == TARGET && flagged_cycles == '0;
  assign bad  = count > TARGET + 6'd1 || count < TARGET - 6'd1 || flagged_cycles >= 3'(FLAG_LIMIT);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      waiting        <= 1'b0;
      count_start    <= 1'b0;
      flagged_cycles <= '0;
      good_windows   <= '0;
      window_done    <= 1'b0;
      locked         <= 1'b0;
      lost           <= 1'b0;
    end else begin
      count_start <= 1'b0;
      window_done <= 1'b0;
      lost        <= 1'b0;

      if (!run) begin
        waiting      <= 1'b0;
        good_windows <= '0;
        locked       <= 1'b0;
      end else if (!waiting) begin
        waiting        <= 1'b1;
        count_start    <= 1'b1;
        flagged_cycles <= '0;
      end else begin
        if (count_gate && (late_sampled || early_sync) && flagged_cycles != 3'(FLAG_LIMIT))
          flagged_cycles <= flagged_cycles + 3'd1;

        if (count_done) begin
          waiting     <= 1'b0;
          window_done <= 1'b1;
          if (locked) begin
            if (bad) begin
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
