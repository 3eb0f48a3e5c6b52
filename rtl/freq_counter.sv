// fb edges in windows of 32 reference cycles, back to back while run is high.
// Each window boundary toggles a mark that the fb side synchronises. On the fb edge that sees
// the mark change, the fb side captures the edges since the last change and restarts, and
// echoes the capture back to ref, which then reads the count. Every boundary passes the same
// synchroniser, so each window spans exactly 32 reference cycles, shifted by its latency.
module freq_counter #(
  parameter int unsigned WINDOW     = 32,
  parameter int unsigned ECHO_LIMIT = 20
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       run,
  input  logic       fb,
  output logic       gate,
  output logic       last_cycle,
  output logic       done,
  output logic [5:0] count
);

  typedef enum logic [1:0] {IDLE, ARM, OPEN} phase_t;

  phase_t     phase;
  logic [4:0] cycles;
  logic       fb_clear_n;
  logic       mark;
  logic       mark_launch;
  logic       pending;
  logic [4:0] waited;
  logic       echo_ref;
  logic       echo_seen;

  logic       fb_mark;
  logic       mark_seen;
  logic       started;
  logic [5:0] edges;
  logic [5:0] captured;
  logic       echo;

  assign gate       = phase == OPEN;
  assign last_cycle = phase == OPEN && cycles == 5'(WINDOW - 1);

  // window control, ref domain
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase      <= IDLE;
      cycles     <= '0;
      fb_clear_n <= 1'b0;
      mark       <= 1'b0;
      pending    <= 1'b0;
      waited     <= '0;
      echo_seen  <= 1'b0;
      done       <= 1'b0;
      count      <= '0;
    end else begin
      done      <= 1'b0;
      echo_seen <= echo_ref;

      if (!run) begin
        phase      <= IDLE;
        fb_clear_n <= 1'b0;
        mark       <= 1'b0;
        pending    <= 1'b0;
      end else begin
        case (phase)
          IDLE: begin
            phase      <= ARM;
            fb_clear_n <= 1'b1;
          end

          // The clear is released a cycle ahead of the first mark. At its removal every fb-side
          // flop already has its own value at D, so fb's timing against it does not matter.
          ARM: begin
            phase  <= OPEN;
            cycles <= '0;
            mark   <= 1'b1;
          end

          OPEN: begin
            cycles <= cycles + 5'd1;
            if (last_cycle) begin
              cycles  <= '0;
              mark    <= !mark;
              pending <= 1'b1;
              waited  <= '0;
            end
          end

          default:
            phase <= IDLE;
        endcase

        // A dead fb never echoes, and its window reads 0, far from any target. An echo
        // that comes after the limit is dropped, so it is never taken for the next window's.
        if (pending && !last_cycle) begin
          if (echo_ref != echo_seen) begin
            pending <= 1'b0;
            count   <= captured;
            done    <= 1'b1;
          end else if (waited == 5'(ECHO_LIMIT)) begin
            pending <= 1'b0;
            count   <= '0;
            done    <= 1'b1;
          end else begin
            waited <= waited + 5'd1;
          end
        end
      end
    end
  end

  // The mark is launched on ref's falling edge. In lock fb rises with ref, so it samples
  // the mark half a period away from its edges and every window counts exactly 32.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) mark_launch <= 1'b0;
    else        mark_launch <= mark;
  end

  // fb domain
  synchroniser mark_sync (
    .clk  (fb),
    .rst_n(fb_clear_n),
    .d    (mark_launch),
    .q    (fb_mark)
  );

  // The first mark after the clear only starts a window, so only later marks echo.
  always_ff @(posedge fb or negedge fb_clear_n) begin
    if (!fb_clear_n) begin
      mark_seen <= 1'b0;
      started   <= 1'b0;
      edges     <= '0;
      captured  <= '0;
      echo      <= 1'b0;
    end else begin
      mark_seen <= fb_mark;
      if (fb_mark != mark_seen) begin
        started <= 1'b1;
        edges   <= '0;
        if (started) begin
          captured <= (edges == '1) ? edges : edges + 6'd1;
          echo     <= !echo;
        end
      end else if (edges != '1) begin
        edges <= edges + 6'd1;
      end
    end
  end

  // echo back to ref
  synchroniser echo_sync (
    .clk  (clk),
    .rst_n(rst_n),
    .d    (echo),
    .q    (echo_ref)
  );

endmodule
