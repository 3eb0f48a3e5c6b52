// Band search on fb counts, vctrl held
module band_search #(
  parameter logic [5:0] TARGET = 6'd32,
  parameter int unsigned SETTLE = 8,
  // kept band: what is left on the filters when hold falls drifts out over 20 us
  parameter int unsigned KEPT_SETTLE = 16,
  // windows an edge recount may sum before it gives up on a band that sits at the target
  parameter int unsigned EDGE_WINDOWS = 4
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       run,
  output logic       count_run,
  input  logic       count_done,
  input  logic [5:0] count,
  output logic [2:0] band,
  output logic [1:0] hold_level,
  output logic       done,
  output logic       failed
);

  localparam logic [1:0] LEVEL_BOTTOM = 2'd0;
  localparam logic [1:0] LEVEL_MIDDLE = 2'd1;
  localparam logic [1:0] LEVEL_TOP    = 2'd2;

  typedef enum logic [2:0] {IDLE, SETTLING, COUNTING, CHOOSE, FINISHED} phase_t;
  typedef enum logic [2:0] {STEP_FIRST, STEP_SECOND, STEP_THIRD, STEP_NEIGHBOUR, STEP_EDGE, STEP_TIE,
                            STEP_KEPT} step_t;

  phase_t     phase;
  step_t      step;
  logic [4:0] settle_cycles;

  // counted trials
  logic [5:0] first_count;
  logic [2:0] second_band;
  logic [5:0] second_count;
  logic [2:0] last_band;
  logic [5:0] last_count;
  logic [2:0] other_band;
  logic [5:0] other_count;

  // edge recount, summed over back-to-back windows
  logic [7:0] edge_sum;
  logic [1:0] edge_windows;
  logic [7:0] edge_total;
  logic [7:0] edge_goal;
  logic       edge_open;

  // edge_windows and the 8-bit sum hold four windows of up to 63
  if (EDGE_WINDOWS < 1 || EDGE_WINDOWS > 4) begin : edge_windows_range
    $error("band_search: EDGE_WINDOWS must lie from 1 to 4");
  end

  assign edge_total = edge_sum + 8'(count);
  assign edge_goal  = 8'(TARGET) * (8'(edge_windows) + 8'd1);
  assign edge_open  = edge_total == edge_goal && 32'(edge_windows) + 1 < EDGE_WINDOWS;

  // binary search step
  logic [2:0] step_bit;
  logic [2:0] next_trial;
  logic       too_fast;

  assign too_fast   = count > TARGET;
  assign step_bit   = (step == STEP_FIRST) ? 3'b100 : 3'b010;
  assign next_trial = (too_fast ? band & ~step_bit : band) | (step_bit >> 1);

  // neighbour across the target
  logic       has_neighbour;
  logic [2:0] neighbour;

  always_comb begin
    has_neighbour = 1'b1;
    neighbour     = band;
    if (count == TARGET)  has_neighbour = 1'b0;
    else if (too_fast)    neighbour = band - 3'd1;
    else if (band == 3'd7) has_neighbour = 1'b0;
    else                  neighbour = band + 3'd1;
  end

  // nearer of the last trial and its neighbour
  logic [5:0] last_distance;
  logic [5:0] other_distance;
  logic [2:0] kept_band;
  logic [5:0] kept_count;
  logic       tie;
  logic [2:0] upper_band;
  logic [2:0] tie_band;

  assign last_distance  = (last_count > TARGET)  ? last_count - TARGET  : TARGET - last_count;
  assign other_distance = (other_count > TARGET) ? other_count - TARGET : TARGET - other_count;

  // Equally near counts leave the target between the two bands' reach, so the
  // slower band is counted again at the window's top and kept only if it gets there.
  assign tie        = last_distance == other_distance && last_band != other_band;
  assign upper_band = (last_band > other_band) ? last_band : other_band;

  always_comb begin
    if (last_distance < other_distance
        || (last_distance == other_distance && last_band < other_band)) begin
      kept_band  = last_band;
      kept_count = last_count;
    end else begin
      kept_band  = other_band;
      kept_count = other_count;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase         <= IDLE;
      step          <= STEP_FIRST;
      settle_cycles <= '0;
      band          <= 3'd4;
      hold_level    <= LEVEL_MIDDLE;
      count_run     <= 1'b0;
      done          <= 1'b0;
      failed        <= 1'b0;
      first_count   <= '0;
      second_band   <= '0;
      second_count  <= '0;
      last_band     <= '0;
      last_count    <= '0;
      other_band    <= '0;
      other_count   <= '0;
      tie_band      <= '0;
      edge_sum      <= '0;
      edge_windows  <= '0;
    end else begin
      done <= 1'b0;

      if (!run) begin
        count_run  <= 1'b0;
        phase      <= IDLE;
        hold_level <= LEVEL_MIDDLE;
      end else begin
        case (phase)
          IDLE: begin
            phase         <= SETTLING;
            step          <= STEP_FIRST;
            settle_cycles <= '0;
            band          <= 3'd4;
            hold_level    <= LEVEL_MIDDLE;
            failed        <= 1'b0;
          end

          // The band filters settle only while their bypass is on, so done waits for
          // the kept band's settling cycles and hold falls after them. The kept band
          // waits twice as long as a trial, since 8 cycles left 2 MHz of drift at ss.
          SETTLING:
            if (settle_cycles == 5'((step == STEP_KEPT ? KEPT_SETTLE : SETTLE) - 1)) begin
              if (step == STEP_KEPT) begin
                done  <= 1'b1;
                phase <= FINISHED;
              end else begin
                phase     <= COUNTING;
                count_run <= 1'b1;
              end
            end else begin
              settle_cycles <= settle_cycles + 5'd1;
            end

          COUNTING:
            if (count_done) begin
              count_run     <= 1'b0;
              settle_cycles <= '0;
              case (step)
                STEP_FIRST: begin
                  first_count <= count;
                  band        <= next_trial;
                  step        <= STEP_SECOND;
                  phase       <= SETTLING;
                end

                STEP_SECOND: begin
                  second_band  <= band;
                  second_count <= count;
                  band         <= next_trial;
                  step         <= STEP_THIRD;
                  phase        <= SETTLING;
                end

                // The neighbour may be band 4 or the second trial, already counted.
                STEP_THIRD: begin
                  last_band   <= band;
                  last_count  <= count;
                  other_band  <= band;
                  other_count <= count;
                  phase       <= CHOOSE;
                  if (has_neighbour) begin
                    if (neighbour == 3'd4) begin
                      other_band  <= neighbour;
                      other_count <= first_count;
                    end else if (neighbour == second_band) begin
                      other_band  <= neighbour;
                      other_count <= second_count;
                    end else begin
                      band  <= neighbour;
                      step  <= STEP_NEIGHBOUR;
                      phase <= SETTLING;
                    end
                  end
                end

                STEP_NEIGHBOUR: begin
                  other_band  <= band;
                  other_count <= count;
                  phase       <= CHOOSE;
                end

                // A recount at an edge must pass the target by a whole count, because a band
                // that reads 32 there may reach it only just outside the window.
                STEP_TIE: begin
                  if (count <= TARGET) band <= tie_band;
                  hold_level <= LEVEL_MIDDLE;
                  step       <= STEP_KEPT;
                  phase      <= SETTLING;
                end

                // A band less than a count from the target reads 32 or the count on its own
                // side, by phase alone. Windows run back to back, so their sum keeps a single
                // count of phase error and the next window decides what 32 left open. A sum
                // still on the target after the last window fails.
                STEP_EDGE:
                  if (edge_open) begin
                    count_run    <= 1'b1;
                    edge_sum     <= edge_total;
                    edge_windows <= edge_windows + 2'd1;
                  end else begin
                    failed     <= (band == 3'd0) ? edge_total >= edge_goal : edge_total <= edge_goal;
                    hold_level <= LEVEL_MIDDLE;
                    step       <= STEP_KEPT;
                    phase      <= SETTLING;
                  end

                default: ;
              endcase
            end

          CHOOSE: begin
            band          <= kept_band;
            settle_cycles <= '0;
            if (tie) begin
              tie_band   <= upper_band;
              hold_level <= LEVEL_TOP;
              step       <= STEP_TIE;
              phase      <= SETTLING;
            end else if (kept_band == 3'd0 && kept_count > TARGET) begin
              hold_level   <= LEVEL_BOTTOM;
              step         <= STEP_EDGE;
              phase        <= SETTLING;
              edge_sum     <= '0;
              edge_windows <= '0;
            end else if (kept_band == 3'd7 && kept_count < TARGET) begin
              hold_level   <= LEVEL_TOP;
              step         <= STEP_EDGE;
              phase        <= SETTLING;
              edge_sum     <= '0;
              edge_windows <= '0;
            end else begin
              step  <= STEP_KEPT;
              phase <= SETTLING;
            end
          end

          default: ;
        endcase
      end
    end
  end

endmodule
