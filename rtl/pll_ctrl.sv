// Control logic of the sampling-clock PLL, clocked by the reference
module pll_ctrl (
  input  logic        ref_clk,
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
  input  logic        fb,
  input  logic        late,
  input  logic        early,
  output logic        pd,
  output logic        hold,
  output logic [1:0]  hold_level,
  output logic [2:0]  band,
  output logic [2:0]  p,
  output logic [1:0]  s
);

  logic       enable;
  logic       start_calibration;
  logic       manual;
  logic [7:0] bias_wait;
  logic [4:0] divide;
  logic [2:0] manual_band;

  logic [2:0] state;
  logic       calibration_done;
  logic       calibration_failed;
  logic       lost_event;

  logic       search_run;
  logic       search_count_run;
  logic       search_done;
  logic       search_failed;
  logic [2:0] search_band;

  logic       lock_run;
  logic       lock_count_run;
  logic       window_done;
  logic       lock_locked;
  logic       lock_lost;

  logic       count_gate;
  logic       count_last_cycle;
  logic       count_done;
  logic [5:0] count;

  apb_regs registers (
    .clk               (ref_clk),
    .rst_n             (rst_n),
    .psel              (psel),
    .penable           (penable),
    .pwrite            (pwrite),
    .paddr             (paddr),
    .pwdata            (pwdata),
    .prdata            (prdata),
    .pready            (pready),
    .pslverr           (pslverr),
    .irq               (irq),
    .enable            (enable),
    .start_calibration (start_calibration),
    .manual            (manual),
    .bias_wait         (bias_wait),
    .divide            (divide),
    .manual_band       (manual_band),
    .state             (state),
    .calibration_done  (calibration_done),
    .calibration_failed(calibration_failed),
    .lost_event        (lost_event),
    .calibrated_band   (search_band),
    .count             (count)
  );

  sequencer control (
    .clk               (ref_clk),
    .rst_n             (rst_n),
    .enable            (enable),
    .start_calibration (start_calibration),
    .manual            (manual),
    .bias_wait         (bias_wait),
    .search_run        (search_run),
    .search_done       (search_done),
    .search_failed     (search_failed),
    .lock_run          (lock_run),
    .window_done       (window_done),
    .lock_locked       (lock_locked),
    .lock_lost         (lock_lost),
    .pd                (pd),
    .hold              (hold),
    .state             (state),
    .calibration_done  (calibration_done),
    .calibration_failed(calibration_failed),
    .lost_event        (lost_event)
  );

  band_search search (
    .clk        (ref_clk),
    .rst_n      (rst_n),
    .run        (search_run),
    .count_run  (search_count_run),
    .count_done (count_done),
    .count      (count),
    .band       (search_band),
    .hold_level (hold_level),
    .done       (search_done),
    .failed     (search_failed)
  );

  lock_detect lock (
    .clk             (ref_clk),
    .rst_n           (rst_n),
    .run             (lock_run),
    .late            (late),
    .early           (early),
    .count_run       (lock_count_run),
    .count_gate      (count_gate),
    .count_last_cycle(count_last_cycle),
    .count_done      (count_done),
    .count           (count),
    .window_done     (window_done),
    .locked          (lock_locked),
    .lost            (lock_lost)
  );

  // Band search and the lock detector never run together, so they share the counter. Each
  // holds its run low for at least a cycle when ownership passes, which clears the counter.
  freq_counter counter (
    .clk       (ref_clk),
    .rst_n     (rst_n),
    .run       (search_count_run || lock_count_run),
    .fb        (fb),
    .gate      (count_gate),
    .last_cycle(count_last_cycle),
    .done      (count_done),
    .count     (count)
  );

  // analog controls
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) band <= 3'd4;
    else        band <= manual ? manual_band : search_band;
  end

  assign p = divide[4:2];
  assign s = divide[1:0];

endmodule
