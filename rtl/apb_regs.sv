// APB registers, no wait states
module apb_regs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,
  output logic        irq,
  output logic        enable,
  output logic        start_calibration,
  output logic        manual,
  output logic [7:0]  bias_wait,
  output logic [4:0]  divide,
  output logic [2:0]  manual_band,
  input  logic [2:0]  state,
  input  logic        calibration_done,
  input  logic        calibration_failed,
  input  logic        lost_event,
  input  logic [2:0]  calibrated_band,
  input  logic [5:0]  count
);

  localparam logic [7:0] ADDR_CTRL   = 8'h00;
  localparam logic [7:0] ADDR_DIVIDE = 8'h04;
  localparam logic [7:0] ADDR_BAND   = 8'h08;
  localparam logic [7:0] ADDR_STATUS = 8'h0C;
  localparam logic [7:0] ADDR_COUNT  = 8'h10;

  localparam logic [2:0] STATE_LOCKED = 3'd4;

  logic irq_enable;
  logic lock_lost;
  logic access;
  logic write;
  logic mapped;
  logic divide_valid;

  assign pready = 1'b1;
  assign access = psel && penable;
  assign write  = access && pwrite;

  always_comb begin
    case (paddr)
      ADDR_CTRL, ADDR_DIVIDE, ADDR_BAND, ADDR_STATUS, ADDR_COUNT: mapped = 1'b1;
      default:                                                    mapped = 1'b0;
    endcase
  end

  assign divide_valid = pwdata >= 32'd12 && pwdata <= 32'd19;
  assign pslverr      = access && (!mapped || (pwrite && paddr == ADDR_DIVIDE && !divide_valid));

  // writes
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable            <= 1'b0;
      start_calibration <= 1'b0;
      manual            <= 1'b0;
      irq_enable        <= 1'b0;
      // 1 us; the held vctrl settles 0.66 us after pd at ss with a 1 us
      // supply ramp, later after a slower ramp
      bias_wait         <= 8'd50;
      divide            <= 5'd19;
      manual_band       <= 3'd4;
      lock_lost         <= 1'b0;
    end else begin
      start_calibration <= 1'b0;

      if (write && paddr == ADDR_CTRL) begin
        enable            <= pwdata[0];
        start_calibration <= pwdata[1];
        manual            <= pwdata[2];
        irq_enable        <= pwdata[3];
        bias_wait         <= pwdata[15:8];
      end
      if (write && paddr == ADDR_DIVIDE && divide_valid) divide <= pwdata[4:0];
      if (write && paddr == ADDR_BAND) manual_band <= pwdata[2:0];

      // a loss in the same cycle as the clear wins
      if (lost_event)                                           lock_lost <= 1'b1;
      else if (write && paddr == ADDR_STATUS && pwdata[3])      lock_lost <= 1'b0;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) irq <= 1'b0;
    else        irq <= irq_enable && (lock_lost || calibration_failed);
  end

  // reads
  always_comb begin
    prdata = '0;
    if (psel && !pwrite) begin
      case (paddr)
        ADDR_CTRL: begin
          prdata[0]    = enable;
          prdata[2]    = manual;
          prdata[3]    = irq_enable;
          prdata[15:8] = bias_wait;
        end
        ADDR_DIVIDE: prdata[4:0] = divide;
        ADDR_BAND: begin
          prdata[2:0]  = manual_band;
          prdata[10:8] = calibrated_band;
        end
        ADDR_STATUS: begin
          prdata[0]   = state == STATE_LOCKED;
          prdata[1]   = calibration_done;
          prdata[2]   = calibration_failed;
          prdata[3]   = lock_lost;
          prdata[6:4] = state;
        end
        ADDR_COUNT: prdata[5:0] = count;
        default: ;
      endcase
    end
  end

endmodule
