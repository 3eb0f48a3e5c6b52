// fb edges in a window of 32 reference cycles
module freq_counter #(
  parameter int unsigned WINDOW      = 32,
  parameter int unsigned DRAIN_LIMIT = 15
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       start,
  input  logic       fb,
  output logic       gate,
  output logic       done,
  output logic [5:0] count
);

  typedef enum logic [1:0] {IDLE, ARM, OPEN, DRAIN} phase_t;

  phase_t     phase;
  logic [5:0] cycles;
  logic       fb_clear_n;
  logic       gate_launch;
  logic       fb_run;
  logic [5:0] fb_count;
  logic       running;

  // window control, ref domain
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase      <= IDLE;
      cycles     <= '0;
      fb_clear_n <= 1'b0;
      gate       <= 1'b0;
      done       <= 1'b0;
      count      <= '0;
    end else begin
      done <= 1'b0;
      if (!enable) begin
        phase      <= IDLE;
        fb_clear_n <= 1'b0;
        gate       <= 1'b0;
      end else begin
        case (phase)
          IDLE:
            if (start) begin
              phase      <= ARM;
              fb_clear_n <= 1'b1;
            end
          // The clear is released a cycle ahead of the gate. At its removal every fb-side
          // flop already has its own value at D, so fb's timing against it does not matter.
          ARM: begin
            phase  <= OPEN;
            gate   <= 1'b1;
            cycles <= '0;
          end
          OPEN:
            if (cycles == 6'(WINDOW - 1)) begin
              phase  <= DRAIN;
              gate   <= 1'b0;
              cycles <= '0;
            end else begin
              cycles <= cycles + 6'd1;
            end
          // The counter is still when its run flag reads low here. The limit bounds the wait
          // for an fb that stopped with the flag high, and the count read then is meaningless
          // but harmless, since a stopped ring counts far from the target.
          DRAIN:
            if (!running || cycles == 6'(DRAIN_LIMIT)) begin
              phase      <= IDLE;
              count      <= fb_count;
              done       <= 1'b1;
              // fb side held clear between windows, so a dead fb sticks nothing
              fb_clear_n <= 1'b0;
            end else begin
              cycles <= cycles + 6'd1;
            end
          default:
            phase <= IDLE;
        endcase
      end
    end
  end

  // The gate is relaunched on ref's falling edge. In lock fb rises with ref, so it then
  // samples the gate half a period away from its edges and a window counts exactly 32.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) gate_launch <= 1'b0;
    else        gate_launch <= gate;
  end

  // fb domain
  synchroniser gate_sync (
    .clk  (fb),
    .rst_n(fb_clear_n),
    .d    (gate_launch),
    .q    (fb_run)
  );

  always_ff @(posedge fb or negedge fb_clear_n) begin
    if (!fb_clear_n)                   fb_count <= '0;
    else if (fb_run && fb_count != '1) fb_count <= fb_count + 6'd1;
  end

  // run flag back to ref
  synchroniser run_sync (
    .clk  (clk),
    .rst_n(rst_n),
    .d    (fb_run),
    .q    (running)
  );

endmodule
