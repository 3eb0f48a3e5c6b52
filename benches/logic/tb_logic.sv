`timescale 1ps/1fs
// Logic bench: pll_ctrl around the real-number model, one case a run
module tb_logic;

  localparam int TARGET = 32;
  localparam int EDGE_WINDOWS = 4;

  // parameter set
  real fref_hz;
  real window_bottom_v;
  real window_top_v;
  real ring_vctrl_v[7];
  real ring_band_hz[8][7];
  real period_ps;

  // controls and hooks
  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [7:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  real         ring_scale = 1.0;
  real         ring_force_hz = 0.0;
  logic        late_injected = 1'b0;
  logic        early_injected = 1'b0;

  // ring shaped by band: a scale on each band's table, and during the search a count forced
  // by band and hold level (0 leaves the table), for N = shaped_n
  bit          shaped = 0;
  int          shaped_n = 16;
  real         band_scale[8] = '{default: 1.0};
  real         search_count[8][4] = '{default: '{default: 0.0}};
  real         shift_hz = 0.0;
  real         model_scale;
  real         model_force_hz;

  // wires between the logic and the model
  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;
  logic        irq;
  logic        fb;
  logic        late;
  logic        early;
  logic        pd;
  logic        hold;
  logic [1:0]  hold_level;
  logic [2:0]  band;
  logic [2:0]  p;
  logic [1:0]  s;
  logic        out;
  real         vctrl_v;
  real         ring_hz;

  pll_ctrl dut (
    .ref_clk, .rst_n, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr, .irq,
    .fb, .late(late || late_injected), .early(early || early_injected), .pd, .hold, .hold_level,
    .band, .p, .s
  );

  pll_model model (
    .ref_clk, .pd, .hold, .hold_level, .band, .p, .s, .fb, .out, .late, .early,
    .ring_scale(model_scale), .ring_force_hz(model_force_hz), .vctrl_v, .ring_hz
  );

  // register map
  localparam logic [7:0] CTRL   = 8'h00;
  localparam logic [7:0] DIVIDE = 8'h04;
  localparam logic [7:0] BAND   = 8'h08;
  localparam logic [7:0] STATUS = 8'h0C;
  localparam logic [7:0] COUNT  = 8'h10;

  localparam logic [31:0] ENABLE    = 32'h1;
  localparam logic [31:0] START     = 32'h2;
  localparam logic [31:0] MANUAL    = 32'h4;
  localparam logic [31:0] IRQ_ON    = 32'h8;
  localparam logic [7:0]  BIAS_WAIT_RESET = 8'd50;
  localparam logic [31:0] BIAS_RESET = 32'(BIAS_WAIT_RESET) << 8;
  localparam logic [31:0] BIAS_LONG = 32'd255 << 8;

  localparam int OFF = 0, BIAS_WAIT = 1, SEARCH = 2, ACQUIRE = 3, LOCKED = 4, FAILED = 5;

  // ring inputs of the model
  always @* begin
    model_scale = shaped ? band_scale[band] : ring_scale;
    model_force_hz = ring_force_hz;
    if (shift_hz > 0)
      model_force_hz = shift_hz;
    else if (shaped && dut.state == 3'(SEARCH) && search_count[band][hold_level] > 0)
      model_force_hz = search_count[band][hold_level] * shaped_n * fref_hz / TARGET;
  end

  // results
  int checks = 0;
  int failures = 0;

  task automatic check(input string name, input bit ok, input string detail);
    checks++;
    if (!ok) failures++;
    $display("check %s %s %s", name, ok ? "PASS" : "FAIL", detail);
  endtask

  // parameter file
  function automatic void split(input string line, ref string tokens[$]);
    string token = "";
    tokens.delete();
    for (int i = 0; i < line.len(); i++) begin
      if (line[i] == "#") break;
      if (line[i] == " " || line[i] == "\t" || line[i] == "\n" || line[i] == "\r") begin
        if (token.len() > 0) tokens.push_back(token);
        token = "";
      end else begin
        token = {token, string'(line[i])};
      end
    end
    if (token.len() > 0) tokens.push_back(token);
  endfunction

  // $sscanf in Verilator takes a number's leading part, so the characters are checked first.
  function automatic real number(input string token, input string key, input string file);
    real value;
    for (int i = 0; i < token.len(); i++)
      if (!(token[i] inside {["0":"9"], "+", "-", ".", "e", "E"}))
        $fatal(1, "tb_logic: %s in %s has a value that is not a number: %s", key, file, token);
    if ($sscanf(token, "%f", value) != 1)
      $fatal(1, "tb_logic: %s in %s has a value that is not a number: %s", key, file, token);
    return value;
  endfunction

  task automatic read_params(input string file);
    int fd;
    string line;
    string tokens[$];
    int values;
    int b;
    bit seen_fref = 0, seen_bottom = 0, seen_top = 0, seen_vctrl = 0;
    bit seen_band[8] = '{default: 0};

    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "tb_logic: cannot open parameter file %s", file);
    while (!$feof(fd)) begin
      line = "";
      void'($fgets(line, fd));
      split(line, tokens);
      if (tokens.size() == 0) continue;
      values = tokens.size() - 1;
      case (tokens[0])
        "fref_hz", "window_bottom_v", "window_top_v": begin
          if (values != 1) $fatal(1, "tb_logic: %s needs one value in %s", tokens[0], file);
          case (tokens[0])
            "fref_hz":         begin fref_hz = number(tokens[1], tokens[0], file);         seen_fref = 1;   end
            "window_bottom_v": begin window_bottom_v = number(tokens[1], tokens[0], file); seen_bottom = 1; end
            default:           begin window_top_v = number(tokens[1], tokens[0], file);    seen_top = 1;    end
          endcase
        end
        "ring_vctrl_v": begin
          if (values != 7) $fatal(1, "tb_logic: ring_vctrl_v needs 7 values in %s", file);
          for (int k = 0; k < 7; k++) ring_vctrl_v[k] = number(tokens[k + 1], tokens[0], file);
          seen_vctrl = 1;
        end
        "ring_band_hz": begin
          if (values != 8 || tokens[1].len() != 1 || !(tokens[1][0] inside {["0":"7"]}))
            $fatal(1, "tb_logic: ring_band_hz needs a band 0 to 7 and 7 values in %s", file);
          b = tokens[1].atoi();
          for (int k = 0; k < 7; k++) ring_band_hz[b][k] = number(tokens[k + 2], tokens[0], file);
          seen_band[b] = 1;
        end
        default: ;
      endcase
    end
    $fclose(fd);

    if (!(seen_fref && seen_bottom && seen_top && seen_vctrl))
      $fatal(1, "tb_logic: %s lacks fref_hz, window_bottom_v, window_top_v or ring_vctrl_v", file);
    for (int k = 0; k < 8; k++)
      if (!seen_band[k]) $fatal(1, "tb_logic: %s has no ring_band_hz line for band %0d", file, k);
    if (fref_hz < 1e6 || fref_hz > 1e9) $fatal(1, "tb_logic: fref_hz %g is out of range", fref_hz);
    if (!(window_bottom_v < window_top_v)) $fatal(1, "tb_logic: window_bottom_v is not below window_top_v");
    for (int k = 0; k < 6; k++)
      if (!(ring_vctrl_v[k] < ring_vctrl_v[k + 1])) $fatal(1, "tb_logic: ring_vctrl_v is not rising");
  endtask

  // ring table, interpolated as the model does
  function automatic real ring_table(input int b, input real v);
    int i = 0;
    while (i < 5 && v > ring_vctrl_v[i + 1]) i++;
    return ring_band_hz[b][i] + (ring_band_hz[b][i + 1] - ring_band_hz[b][i])
           * (v - ring_vctrl_v[i]) / (ring_vctrl_v[i + 1] - ring_vctrl_v[i]);
  endfunction

  // reference clock
  initial begin
    string file;
    if (!$value$plusargs("params=%s", file)) $fatal(1, "tb_logic: no +params=FILE");
    read_params(file);
    period_ps = 1e12 / fref_hz;
    forever begin
      #(period_ps / 2) ref_clk = ~ref_clk;
    end
  end

  // APB, zero wait states
  task automatic apb(input logic write, input logic [7:0] addr, input logic [31:0] data,
                     output logic [31:0] rdata, output logic error);
    @(negedge ref_clk);
    psel    = 1'b1;
    penable = 1'b0;
    pwrite  = write;
    paddr   = addr;
    pwdata  = data;
    @(negedge ref_clk);
    penable = 1'b1;
    #(period_ps / 4);
    if (pready !== 1'b1) $fatal(1, "tb_logic: pready is %b", pready);
    rdata = prdata;
    error = pslverr;
    @(posedge ref_clk);
    @(negedge ref_clk);
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
  endtask

  task automatic write_reg(input logic [7:0] addr, input logic [31:0] data, output logic error);
    logic [31:0] unused;
    apb(1'b1, addr, data, unused, error);
  endtask

  task automatic read_reg(input logic [7:0] addr, output logic [31:0] data, output logic error);
    apb(1'b0, addr, 32'h0, data, error);
  endtask

  function automatic int status_state(input logic [31:0] status);
    return int'(status[7:4]);
  endfunction

  // search record: every window that band search counts
  int step_band[$];
  int step_level[$];
  int step_count[$];
  int first_counts[8] = '{default: -1};
  int searches = 0;
  bit saw_locked = 0;
  bit saw_search = 0;
  int lost_events = 0;
  int previous_state = 0;
  int tie_counts[$];
  int edge_counts[$];
  int cycle = 0;

  always @(posedge ref_clk) cycle++;

  always @(negedge ref_clk) begin
    if (dut.state == 3'(SEARCH) && dut.count_done) begin
      step_band.push_back(int'(band));
      step_level.push_back(int'(hold_level));
      step_count.push_back(int'(dut.count));
      if (searches == 0 && hold_level == 2'd1) first_counts[band] = int'(dut.count);
    end
  end

  always @(posedge ref_clk) begin
    if (dut.state == 3'(LOCKED)) saw_locked = 1;
    if (dut.state == 3'(SEARCH)) saw_search = 1;
    if (dut.lost_event) lost_events++;
    if (previous_state == SEARCH && (dut.state == 3'(ACQUIRE) || dut.state == 3'(FAILED)))
      judge_search(int'(dut.search_band), dut.state == 3'(FAILED));
    if (dut.state != 3'(SEARCH) && previous_state != SEARCH) begin
      step_band.delete();
      step_level.delete();
      step_count.delete();
    end
    previous_state = int'(dut.state);
  end

  // hand-over: reference cycles from the band's last change to each fall of hold
  localparam int SETTLE_CYCLES = 16;
  int         band_change_cycle = -1;
  int         handovers[$];
  logic [2:0] band_seen = 3'd4;
  logic       hold_seen = 1'b1;

  always @(negedge ref_clk) begin
    if (band !== band_seen) band_change_cycle = cycle;
    if (hold_seen === 1'b1 && hold === 1'b0)
      handovers.push_back(band_change_cycle < 0 ? 1 << 30 : cycle - band_change_cycle);
    band_seen = band;
    hold_seen = hold;
  end

  task automatic check_handover(input string name);
    string detail = "";
    bit ok = 1;
    foreach (handovers[k]) begin
      ok &= handovers[k] >= SETTLE_CYCLES;
      detail = {detail, handovers[k] >= 1 << 30 ? "no band change, " : $sformatf("%0d, ", handovers[k])};
    end
    check(name, ok && handovers.size() > 0,
          handovers.size() == 0 ? "hold never fell"
                                : {"cycles from the last band change to hold's fall: ", detail.substr(0, detail.len() - 3)});
  endtask

  // after a loss: when the counter is armed again and by whom, and when the band moved
  int   loss_cycle = -1;
  int   band_before_loss = -1;
  int   band_after_loss = -1;
  int   band_cycle = -1;
  int   arm_cycle = -1;
  bit   armed_by_search = 0;
  bit   lock_restarted = 0;
  logic clear_before = 1'b0;

  always @(negedge ref_clk) begin
    if (loss_cycle < 0 && dut.lock_lost) begin
      loss_cycle = cycle;
      band_before_loss = int'(band);
    end else if (loss_cycle >= 0) begin
      if (band_cycle < 0 && int'(band) != band_before_loss) begin
        band_cycle = cycle;
        band_after_loss = int'(band);
      end
      if (arm_cycle < 0 && dut.lock_count_run) lock_restarted = 1;
      if (arm_cycle < 0 && dut.counter.fb_clear_n && !clear_before) begin
        arm_cycle = cycle;
        armed_by_search = dut.search_count_run && !dut.lock_count_run;
      end
    end
    clear_before = dut.counter.fb_clear_n;
  end

  // Replays the search on the counts that the logic measured and compares every step,
  // the band kept and the outcome.
  task automatic judge_search(input int kept_by_logic, input bit failed_by_logic);
    int k = 0;
    int base = 0;
    int trial = 0;
    int counted[8] = '{default: -1};
    int last_band, last_count, kept, kept_count, neighbour, neighbour_count, edge_count, edge_windows;
    int lower, upper;
    bit tied = 0;
    bit expect_failed = 0;
    string path = "";
    string problem = "";

    searches++;
    for (int bit_index = 2; bit_index >= 0 && problem == ""; bit_index--) begin
      trial = base | (1 << bit_index);
      if (k >= step_band.size())
        problem = $sformatf("stopped after %0d steps", k);
      else if (step_band[k] != trial || step_level[k] != 1)
        problem = $sformatf("step %0d counted band %0d level %0d, expected band %0d level 1",
                            k, step_band[k], step_level[k], trial);
      else begin
        counted[trial] = step_count[k];
        path = {path, $sformatf("%0d:%0d ", trial, step_count[k])};
        if (step_count[k] <= TARGET) base = trial;
        k++;
      end
    end

    if (problem == "") begin
      last_band = trial;
      last_count = counted[trial];
      kept = last_band;
      kept_count = last_count;
      if (last_count != TARGET) begin
        neighbour = last_count > TARGET ? last_band - 1 : last_band + 1;
        if (neighbour >= 0 && neighbour <= 7) begin
          if (counted[neighbour] < 0) begin
            if (k >= step_band.size())
              problem = $sformatf("no count of neighbour band %0d", neighbour);
            else if (step_band[k] != neighbour || step_level[k] != 1)
              problem = $sformatf("step %0d counted band %0d level %0d, expected neighbour %0d level 1",
                                  k, step_band[k], step_level[k], neighbour);
            else begin
              counted[neighbour] = step_count[k];
              path = {path, $sformatf("%0d:%0d ", neighbour, step_count[k])};
              k++;
            end
          end
          if (problem == "") begin
            neighbour_count = counted[neighbour];
            if (distance(neighbour_count) < distance(last_count)
                || (distance(neighbour_count) == distance(last_count) && neighbour < last_band)) begin
              kept = neighbour;
              kept_count = neighbour_count;
            end
            tied = distance(neighbour_count) == distance(last_count);
          end
        end
      end
    end

    // a tie: the slower band counted again at the window's top, kept above 32
    if (problem == "" && tied) begin
      lower = neighbour < last_band ? neighbour : last_band;
      upper = neighbour < last_band ? last_band : neighbour;
      if (k >= step_band.size())
        problem = $sformatf("bands %0d and %0d tied but band %0d was not counted again at the top", lower, upper, lower);
      else if (step_band[k] != lower || step_level[k] != 2)
        problem = $sformatf("tie step counted band %0d level %0d, expected band %0d level 2",
                            step_band[k], step_level[k], lower);
      else begin
        kept = step_count[k] > TARGET ? lower : upper;
        tie_counts.push_back(step_count[k]);
        path = {path, $sformatf("%0d@top:%0d ", lower, step_count[k])};
        k++;
      end
    end

    // end band at the window's edge, which reaches only a count past 32
    if (problem == "" && !tied && ((kept == 0 && kept_count > TARGET) || (kept == 7 && kept_count < TARGET))) begin
      if (k >= step_band.size())
        problem = $sformatf("band %0d counted %0d but was not counted again at the edge", kept, kept_count);
      else if (step_band[k] != kept || step_level[k] != (kept == 0 ? 0 : 2))
        problem = $sformatf("edge step counted band %0d level %0d, expected band %0d level %0d",
                            step_band[k], step_level[k], kept, kept == 0 ? 0 : 2);
      else begin
        // windows summed while the sum sits on the target
        edge_count = 0;
        edge_windows = 0;
        do begin
          if (k >= step_band.size())
            problem = $sformatf("edge sum %0d after %0d windows was not counted on", edge_count, edge_windows);
          else if (step_band[k] != kept || step_level[k] != (kept == 0 ? 0 : 2))
            problem = $sformatf("edge window %0d counted band %0d level %0d, expected band %0d level %0d",
                                edge_windows + 1, step_band[k], step_level[k], kept, kept == 0 ? 0 : 2);
          else begin
            edge_count += step_count[k];
            edge_windows++;
            edge_counts.push_back(step_count[k]);
            path = {path, $sformatf("%0d@%0s:%0d ", kept, edge_name(kept), step_count[k])};
            k++;
          end
        end while (problem == "" && edge_count == TARGET * edge_windows && edge_windows < EDGE_WINDOWS);
        expect_failed = kept == 0 ? edge_count >= TARGET * edge_windows : edge_count <= TARGET * edge_windows;
      end
    end

    if (problem == "" && k != step_band.size())
      problem = $sformatf("%0d steps counted, %0d expected", step_band.size(), k);
    if (problem == "" && kept_by_logic != kept)
      problem = $sformatf("kept band %0d, expected %0d", kept_by_logic, kept);
    if (problem == "" && failed_by_logic != expect_failed)
      problem = expect_failed ? "did not fail" : "failed";

    check("search", problem == "", problem == ""
          ? $sformatf("counts %s-> band %0d%0s", path, kept, outcome_name(expect_failed))
          : $sformatf("%s (counts %s)", problem, path));
  endtask

  function automatic string outcome_name(input bit failed);
    return failed ? ", failed" : "";
  endfunction

  function automatic string edge_name(input int b);
    return b == 0 ? "bottom" : "top";
  endfunction

  function automatic int distance(input int value);
    return value > TARGET ? value - TARGET : TARGET - value;
  endfunction

  // waits
  task automatic wait_state(input int wanted, input real limit_us, output bit reached);
    real stop_ps = $realtime + limit_us * 1e6;
    reached = 0;
    while ($realtime < stop_ps && !reached) begin
      @(posedge ref_clk);
      reached = dut.state == 3'(wanted);
    end
  endtask

  task automatic run_for(input real time_us);
    #(time_us * 1e6);
  endtask

  // ring frequency over a stretch, from the model's observation
  task automatic mean_ring(input real time_us, output real mean_hz);
    real total = 0;
    int samples = 0;
    real stop_ps = $realtime + time_us * 1e6;
    while ($realtime < stop_ps) begin
      @(posedge ref_clk);
      total += ring_hz;
      samples++;
    end
    mean_hz = total / samples;
  endtask

  task automatic reset_logic();
    rst_n = 1'b0;
    repeat (3) @(posedge ref_clk);
    @(negedge ref_clk);
    rst_n = 1'b1;
  endtask

  // To lock at N, with every check of a locked loop. A manual band is given as 0 to 7,
  // and -1 means the band that the search kept.
  task automatic expect_lock(input int n, input string name, input real limit_us, input int manual_band);
    bit reached;
    logic error;
    logic [31:0] status, band_reg, count_reg;
    real mean_hz, error_pct;
    real start_us = $realtime / 1e6;

    wait_state(LOCKED, limit_us, reached);
    check({name, "_lock"}, reached, reached
          ? $sformatf("locked %.2f us after start at band %0d", $realtime / 1e6 - start_us, band)
          : $sformatf("state %0d after %.0f us", dut.state, limit_us));
    if (!reached) return;

    // settle, then judge
    run_for(2.0);
    mean_ring(1.0, mean_hz);
    error_pct = 100.0 * (mean_hz / (n * fref_hz) - 1.0);
    check({name, "_frequency"}, error_pct < 0.2 && error_pct > -0.2,
          $sformatf("ring %.4f MHz against %.4f MHz (%.4f%%)", mean_hz / 1e6, n * fref_hz / 1e6, error_pct));
    check({name, "_window"}, vctrl_v >= window_bottom_v && vctrl_v <= window_top_v,
          $sformatf("vctrl %.3f V in %.3f to %.3f V", vctrl_v, window_bottom_v, window_top_v));

    read_reg(STATUS, status, error);
    check({name, "_status"}, !error && status[3:0] == 4'b0011 && status_state(status) == LOCKED,
          $sformatf("STATUS 0x%02h (locked, done, not failed, no loss, state 4)", status[7:0]));
    read_reg(BAND, band_reg, error);
    if (manual_band < 0)
      check({name, "_band_register"}, !error && int'(band_reg[10:8]) == int'(band),
            $sformatf("BAND 0x%03h, band output %0d", band_reg[10:0], band));
    else
      check({name, "_band_register"}, !error && int'(band_reg[2:0]) == manual_band && int'(band) == manual_band,
            $sformatf("BAND 0x%03h, band output %0d, manual %0d", band_reg[10:0], band, manual_band));
    read_reg(COUNT, count_reg, error);
    check({name, "_count_register"}, !error && count_reg == 32'(TARGET),
          $sformatf("COUNT %0d", count_reg));
    check({name, "_outputs"}, !pd && !hold && !irq && p == 3'(n / 4) && s == 2'(n % 4),
          $sformatf("pd %b hold %b irq %b p %0d s %0d", pd, hold, irq, p, s));
  endtask

  task automatic start_loop(input int n, input logic [31:0] ctrl);
    logic error;
    reset_logic();
    write_reg(DIVIDE, 32'(n), error);
    if (error) $fatal(1, "tb_logic: DIVIDE refused %0d", n);
    write_reg(CTRL, ctrl, error);
  endtask

  // ring scale that puts a band's mid-window count on a given value
  function automatic real scale_for(input int b, input int n, input int count);
    real mid = (window_bottom_v + window_top_v) / 2;
    return count * n * fref_hz / (TARGET * ring_table(b, mid));
  endfunction

  function automatic int nearest_n(input int b);
    real mid = (window_bottom_v + window_top_v) / 2;
    int n = $rtoi(ring_table(b, mid) / fref_hz + 0.5);
    return n < 12 ? 12 : n > 19 ? 19 : n;
  endfunction

  // cases
  // a phase below 0 leaves the ring's start phase alone
  task automatic case_lock(input int n, input int phase);
    if (phase < 0) begin
      start_loop(n, ENABLE | BIAS_RESET);
    end else begin
      shaped_n = n;
      start_loop(n, ENABLE | BIAS_LONG);
      shift_phase(phase);
    end
    expect_lock(n, $sformatf("n%0d", n), 40.0, -1);
    run_for(3.0);
    check($sformatf("n%0d_stays_locked", n), dut.state == 3'(LOCKED) && lost_events == 0 && searches == 1,
          $sformatf("state %0d, %0d losses, %0d searches", dut.state, lost_events, searches));
  endtask

  // a band's mid-window count set to the given value, vctrl settled at mid before the search
  task automatic case_boundary(input int b, input int count);
    int n = nearest_n(b);
    string name = $sformatf("band%0d_count%0d", b, count);
    ring_scale = scale_for(b, n, count);
    $display("note %s: N = %0d, ring_scale %.5f", name, n, ring_scale);
    start_loop(n, ENABLE | BIAS_LONG);
    expect_lock(n, name, 40.0, -1);
    check({name, "_target_count"}, searches == 1 && first_counts[b] == count,
          $sformatf("band %0d counted %0d at mid-window", b, first_counts[b]));
  endtask

  task automatic case_slow();
    bit reached;
    logic error;
    logic [31:0] status;
    // band 7 at the window's top reaches 80% of 800 MHz, at every parameter set
    ring_scale = 0.8 * 16 * fref_hz / ring_band_hz[7][6];
    start_loop(16, ENABLE | IRQ_ON | BIAS_RESET);
    wait_state(FAILED, 40.0, reached);
    run_for(1.0);
    read_reg(STATUS, status, error);
    check("slow_failed", reached && !error && status[3:0] == 4'b0100 && status_state(status) == FAILED,
          $sformatf("STATUS 0x%02h (failed, not done, state 5)", status[7:0]));
    check("slow_outputs", irq && !pd && !hold && band == 3'd7,
          $sformatf("irq %b pd %b hold %b band %0d", irq, pd, hold, band));
    check("slow_never_locked", !saw_locked, $sformatf("locked seen %b", saw_locked));
  endtask

  // ring held off frequency from the start, or from lock on
  task automatic case_held(input int n, input real offset_pct, input bit after_lock);
    bit reached;
    logic error;
    logic [31:0] status;
    string name;
    real release_us;

    if (offset_pct < 0) name = $sformatf("held_minus%.1f", -offset_pct);
    else                name = $sformatf("held_plus%.1f", offset_pct);
    if (after_lock) name = {name, "_after_lock"};

    start_loop(n, ENABLE | IRQ_ON | BIAS_RESET);
    if (after_lock) begin
      wait_state(LOCKED, 40.0, reached);
      check({name, "_first_lock"}, reached, $sformatf("state %0d", dut.state));
      if (!reached) return;
      run_for(1.0);
    end
    ring_force_hz = n * fref_hz * (1.0 + offset_pct / 100.0);
    release_us = $realtime / 1e6;

    // four windows to see the loss
    if (after_lock) begin
      wait_state(SEARCH, 4.0, reached);
      read_reg(STATUS, status, error);
      check({name, "_loss"}, reached && !error && status[3] && status[0] == 1'b0 && irq,
            $sformatf("lock lost %.2f us after the hold, STATUS 0x%02h, irq %b",
                      $realtime / 1e6 - release_us, status[7:0], irq));
    end
    saw_locked = 0;

    // the acquire limit ends it
    wait_state(FAILED, 60.0, reached);
    read_reg(STATUS, status, error);
    check({name, "_never_locked"}, !saw_locked, $sformatf("locked seen %b while held", saw_locked));
    check({name, "_gives_up"}, reached && !error && status[2] && status_state(status) == FAILED && irq,
          $sformatf("STATUS 0x%02h after %.1f us, irq %b", status[7:0], $realtime / 1e6 - release_us, irq));
  endtask

  // ring drops by 22% in lock, as a band would over temperature: loss, new search, lock again
  task automatic case_relock(input int n);
    bit reached;
    logic error;
    logic [31:0] status;
    int first_band;

    start_loop(n, ENABLE | IRQ_ON | BIAS_RESET);
    wait_state(LOCKED, 40.0, reached);
    check("relock_first_lock", reached, $sformatf("state %0d", dut.state));
    if (!reached) return;
    run_for(1.0);
    first_band = int'(band);
    ring_scale = 0.78;

    wait_state(SEARCH, 20.0, reached);
    read_reg(STATUS, status, error);
    check("relock_loss", reached && !error && status[3] && irq && lost_events == 1,
          $sformatf("STATUS 0x%02h, irq %b, %0d losses", status[7:0], irq, lost_events));

    expect_lock_after_loss(n, first_band);

    check("relock_arm", loss_cycle >= 0 && band_cycle >= 0 && arm_cycle >= 0 && armed_by_search
          && !lock_restarted && arm_cycle - band_cycle >= 8,
          $sformatf("band %0d to %0d %0d cycles after the loss, counter armed %0d cycles after that by %0s, lock detector restarted %b",
                    band_before_loss, band_after_loss, band_cycle - loss_cycle, arm_cycle - band_cycle,
                    armed_by_search ? "band search" : "the lock detector", lock_restarted));

    // write 0 leaves it, write 1 clears it
    write_reg(STATUS, 32'h0, error);
    read_reg(STATUS, status, error);
    check("relock_lost_kept", status[3] && irq, $sformatf("STATUS 0x%02h after writing 0, irq %b", status[7:0], irq));
    write_reg(STATUS, 32'h8, error);
    read_reg(STATUS, status, error);
    @(negedge ref_clk);
    check("relock_lost_cleared", !error && !status[3] && status[0] && !irq,
          $sformatf("STATUS 0x%02h after writing 1, irq %b", status[7:0], irq));
  endtask

  // cold start and a relock through the search, the band's last change settled before hold falls
  task automatic case_handover(input int n);
    bit reached;
    start_loop(n, ENABLE | BIAS_RESET);
    wait_state(LOCKED, 40.0, reached);
    check("handover_first_lock", reached, $sformatf("state %0d at band %0d", dut.state, band));
    if (!reached) return;
    run_for(1.0);
    ring_scale = 0.78;
    wait_state(SEARCH, 20.0, reached);
    if (reached) wait_state(LOCKED, 40.0, reached);
    check("handover_relock", reached && searches == 2,
          $sformatf("state %0d at band %0d, %0d searches", dut.state, band, searches));
    check("handover_falls", handovers.size() == 2, $sformatf("hold fell %0d times", handovers.size()));
  endtask

  task automatic expect_lock_after_loss(input int n, input int first_band);
    bit reached;
    real mean_hz, error_pct;
    wait_state(LOCKED, 40.0, reached);
    if (reached) begin
      run_for(2.0);
      mean_ring(1.0, mean_hz);
    end
    error_pct = reached ? 100.0 * (mean_hz / (n * fref_hz) - 1.0) : 100.0;
    check("relock_lock", reached && int'(band) > first_band && error_pct < 0.2 && error_pct > -0.2
          && vctrl_v >= window_bottom_v && vctrl_v <= window_top_v && searches == 2,
          $sformatf("state %0d, band %0d after %0d, ring %.4f%%, vctrl %.3f V, %0d searches",
                    dut.state, band, first_band, error_pct, vctrl_v, searches));
  endtask

  // register block, manual band and start calibration
  task automatic case_registers();
    logic error;
    logic [31:0] value;
    int n = 16;
    int manual_band;
    bit ok;
    string detail;
    real mid = (window_bottom_v + window_top_v) / 2;
    logic [31:0] refused[6] = '{32'd11, 32'd20, 32'd0, 32'd31, 32'h2C, 32'hFFFF_FFFF};
    logic [7:0] unmapped[4] = '{8'h14, 8'h02, 8'h80, 8'hFC};

    reset_logic();
    @(negedge ref_clk);
    check("reset_outputs", pd && hold && hold_level == 2'd1 && band == 3'd4 && p == 3'd4 && s == 2'd3 && !irq
          && !pslverr && pready && prdata == 32'h0,
          $sformatf("pd %b hold %b level %0d band %0d p %0d s %0d irq %b", pd, hold, hold_level, band, p, s, irq));

    // every N, with P and S
    ok = 1;
    detail = "";
    for (int k = 12; k <= 19; k++) begin
      write_reg(DIVIDE, 32'(k), error);
      read_reg(DIVIDE, value, error);
      @(negedge ref_clk);
      ok &= !error && value == 32'(k) && 4 * int'(p) + int'(s) == k;
      if (!(value == 32'(k) && 4 * int'(p) + int'(s) == k))
        detail = {detail, $sformatf("N %0d read %0d p %0d s %0d ", k, value, p, s)};
    end
    check("divide_accepted", ok, detail == "" ? "12 to 19 written, read back, 4P + S follows" : detail);

    // refused N keeps the old one
    write_reg(DIVIDE, 32'd15, error);
    ok = 1;
    detail = "";
    foreach (refused[k]) begin
      logic [31:0] bad_n;
      bad_n = refused[k];
      write_reg(DIVIDE, bad_n, error);
      read_reg(DIVIDE, value, error);
      @(negedge ref_clk);
      ok &= value == 32'd15 && p == 3'd3 && s == 2'd3;
      if (value != 32'd15) detail = {detail, $sformatf("0x%0h changed N to %0d ", bad_n, value)};
      write_reg(DIVIDE, bad_n, error);
      ok &= error;
    end
    check("divide_refused", ok, detail == "" ? "11, 20, 0, 31, 0x2C and 0xFFFFFFFF refused with PSLVERR, N kept" : detail);

    // unmapped addresses
    ok = 1;
    detail = "";
    foreach (unmapped[k]) begin
      logic [7:0] address;
      address = unmapped[k];
      read_reg(address, value, error);
      ok &= error && value == 32'h0;
      write_reg(address, 32'hFFFF_FFFF, error);
      ok &= error;
      detail = {detail, $sformatf("0x%02h ", address)};
    end
    read_reg(CTRL, value, error);
    ok &= value == BIAS_RESET;
    check("unmapped", ok, {detail, "read 0 with PSLVERR, writes refused and change nothing"});

    // read-only fields and the self-clearing start bit
    write_reg(BAND, 32'h0000_0705, error);
    read_reg(BAND, value, error);
    check("band_fields", !error && value == 32'h405, $sformatf("BAND 0x%0h after writing 0x705", value));
    write_reg(COUNT, 32'h3F, error);
    read_reg(COUNT, value, error);
    check("count_read_only", value == 32'h0, $sformatf("COUNT %0d after writing 63", value));
    write_reg(CTRL, 32'h0000_4A0A, error);
    read_reg(CTRL, value, error);
    check("ctrl_fields", !error && value == 32'h4A08 && dut.state == 3'(OFF),
          $sformatf("CTRL 0x%0h after writing 0x4A0A, state %0d", value, dut.state));

    // manual band skips the search
    manual_band = 0;
    for (int b = 0; b < 8; b++)
      if (abs_real(ring_table(b, mid) - n * fref_hz) < abs_real(ring_table(manual_band, mid) - n * fref_hz))
        manual_band = b;
    write_reg(DIVIDE, 32'(n), error);
    write_reg(BAND, 32'(manual_band), error);
    saw_search = 0;
    write_reg(CTRL, ENABLE | MANUAL | BIAS_RESET, error);
    expect_lock(n, "manual", 30.0, manual_band);
    check("manual_no_search", !saw_search && int'(band) == manual_band,
          $sformatf("band %0d, manual %0d, search seen %b", band, manual_band, saw_search));

    // start calibration while enabled
    saw_search = 0;
    write_reg(CTRL, ENABLE | START | BIAS_RESET, error);
    @(posedge ref_clk);
    @(negedge ref_clk);
    check("start_calibration", dut.state == 3'(BIAS_WAIT) && !pd && hold,
          $sformatf("state %0d pd %b hold %b", dut.state, pd, hold));
    expect_lock(n, "calibrated", 30.0, -1);
    check("calibrated_searched", saw_search && searches == 1, $sformatf("%0d searches", searches));

    // disable
    write_reg(CTRL, 32'h0, error);
    @(posedge ref_clk);
    @(negedge ref_clk);
    read_reg(STATUS, value, error);
    check("disable", pd && hold && hold_level == 2'd1 && value == 32'h0,
          $sformatf("pd %b hold %b level %0d STATUS 0x%02h", pd, hold, hold_level, value[7:0]));
  endtask

  // Bands 2 and 3 bracket N = 13 at mid-window. During the search the ring gives exactly the
  // counts given here, and after it band 2 runs on its table scaled to reach lower_top counts
  // at the window's top, band 3 on its table scaled to count upper_mid at mid-window.
  task automatic shape_tie(input real first_mid, input real lower_mid, input real upper_mid,
                           input real lower_top);
    real mid = (window_bottom_v + window_top_v) / 2;
    shaped = 1;
    shaped_n = 13;
    band_scale[2] = lower_top * shaped_n * fref_hz / (TARGET * ring_table(2, window_top_v));
    band_scale[3] = upper_mid * shaped_n * fref_hz / (TARGET * ring_table(3, mid));
    search_count[4][1] = first_mid;
    search_count[2][1] = lower_mid;
    search_count[3][1] = upper_mid;
    search_count[2][2] = lower_top;
  endtask

  // The ring is pulled ahead by phase/16 of an fb period during the bias wait, before any
  // count, so that each case starts its counts at its own phase of fb against the reference.
  task automatic shift_phase(input int phase);
    wait (model.bias_up);
    repeat (2) @(posedge ref_clk);
    shift_hz = shaped_n * fref_hz * (1.0 + phase / 128.0);
    repeat (8) @(posedge ref_clk);
    shift_hz = 0.0;
    if (dut.state != 3'(BIAS_WAIT)) $fatal(1, "tb_logic: the phase shift ran past the bias wait");
  endtask

  // counts of 28.5 and 34.4 at mid-window, and band 2 short of the target at the top (31.8)
  task automatic case_tie_phase(input int phase);
    string name = $sformatf("tie_phase%0d", phase);
    shape_tie(40.4, 28.5, 34.4, 31.8);
    start_loop(13, ENABLE | BIAS_LONG);
    shift_phase(phase);
    expect_lock(13, name, 40.0, -1);
    check({name, "_band"}, searches == 1 && int'(band) == 3,
          $sformatf("band %0d kept, %0d tie recounts%0s", band, tie_counts.size(),
                    tie_counts.size() > 0 ? $sformatf(" reading %0d", tie_counts[0]) : ""));
  endtask

  // a tie whose lower band counts exactly 32 at the window's top
  task automatic case_tie_exact();
    shape_tie(40.0, 29.0, 35.0, 32.0);
    start_loop(13, ENABLE | BIAS_LONG);
    expect_lock(13, "tie_exact32", 40.0, -1);
    check("tie_exact32_band", searches == 1 && tie_counts.size() == 1 && tie_counts[0] == TARGET
          && int'(band) == 3,
          $sformatf("band %0d kept after %0d tie recounts%0s", band, tie_counts.size(),
                    tie_counts.size() > 0 ? $sformatf(", band 2 at the top counting %0d", tie_counts[0]) : ""));
  endtask

  // An end band that counts a given real number of fb edges a window at the window's edge.
  // It must fail unless it passes the target there, and 32 exactly fails after every window.
  task automatic case_edge(input int end_band, input real edge_count, input int phase);
    bit reached;
    logic error;
    logic [31:0] status;
    bit expect_failed = end_band == 0 ? edge_count >= TARGET : edge_count <= TARGET;
    int expect_windows = edge_count == TARGET ? EDGE_WINDOWS : 0;
    string name = $sformatf("band%0d_edge_%0s", end_band, edge_label(edge_count, phase));
    string readings = "";

    shaped = 1;
    shaped_n = 16;
    if (end_band == 7) begin
      search_count[4][1] = 26.0;
      search_count[6][1] = 29.0;
      search_count[7][1] = 31.0;
      search_count[7][2] = edge_count;
    end else begin
      search_count[4][1] = 38.0;
      search_count[2][1] = 36.0;
      search_count[1][1] = 34.0;
      search_count[0][1] = 33.0;
      search_count[0][0] = edge_count;
    end
    start_loop(16, ENABLE | IRQ_ON | BIAS_LONG);
    if (phase >= 0) shift_phase(phase);
    wait_state(expect_failed ? FAILED : ACQUIRE, 40.0, reached);
    read_reg(STATUS, status, error);
    foreach (edge_counts[k]) readings = {readings, $sformatf(" %0d", edge_counts[k])};
    check({name, expect_failed ? "_failed" : "_passed"},
          reached && !error && status[2] == expect_failed && status_state(status) == (expect_failed ? FAILED : ACQUIRE)
          && irq == expect_failed && int'(band) == end_band
          && edge_counts.size() > 0 && (expect_windows == 0 || edge_counts.size() == expect_windows),
          $sformatf("STATUS 0x%02h, irq %b, band %0d, edge windows reading%0s", status[7:0], irq, band,
                    edge_counts.size() > 0 ? readings : " none"));
    if (expect_failed)
      check({name, "_never_locked"}, !saw_locked, $sformatf("locked seen %b", saw_locked));
  endtask

  function automatic string edge_label(input real edge_count, input int phase);
    string label = edge_count == TARGET ? "exact32" : $sformatf("count%.1f", edge_count);
    return phase < 0 ? label : $sformatf("%0s_phase%0d", label, phase);
  endfunction

  task automatic wait_count_done();
    do @(posedge ref_clk); while (!dut.count_done);
  endtask

  task automatic wait_window_done();
    do @(posedge ref_clk); while (!dut.window_done);
  endtask

  // In lock every window follows the last after exactly 32 cycles, and a single flagged
  // cycle at any place in the window, boundaries included, is tallied once.
  task automatic case_windows();
    int n = 16;
    bit reached;
    logic error;
    logic [31:0] count_reg;
    int last_done = -1;
    int off_interval = 0, off_count = 0, flagged = 0;
    int shortest = 1000, longest = 0;
    string missed = "";

    start_loop(n, ENABLE | BIAS_RESET);
    wait_state(LOCKED, 40.0, reached);
    check("windows_lock", reached, $sformatf("state %0d", dut.state));
    if (!reached) return;
    run_for(1.0);

    // spacing and count of 24 windows
    for (int window = 0; window < 24; window++) begin
      wait_count_done();
      if (last_done >= 0) begin
        shortest = cycle - last_done < shortest ? cycle - last_done : shortest;
        longest = cycle - last_done > longest ? cycle - last_done : longest;
        if (cycle - last_done != 32) off_interval++;
      end
      if (dut.count != 6'(TARGET)) off_count++;
      if (dut.lock.window_flags != 0) flagged++;
      last_done = cycle;
    end
    read_reg(COUNT, count_reg, error);
    check("windows_back_to_back", off_interval == 0 && off_count == 0 && flagged == 0 && count_reg == 32'(TARGET),
          $sformatf("COUNT every %0d to %0d cycles over 24 windows, %0d counts off 32, %0d windows flagged, COUNT %0d",
                    shortest, longest, off_count, flagged, count_reg));

    // one flag of each kind at each offset from a count
    for (int kind = 0; kind < 2; kind++) begin
      for (int offset = 0; offset < 32; offset++) begin
        int seen = 0;
        wait_count_done();
        repeat (offset) @(posedge ref_clk);
        @(negedge ref_clk);
        if (kind == 0) late_injected = 1'b1;
        else           early_injected = 1'b1;
        @(negedge ref_clk);
        late_injected = 1'b0;
        early_injected = 1'b0;
        repeat (3) begin
          wait_window_done();
          seen += int'(dut.lock.window_flags);
        end
        if (seen != 1)
          missed = {missed, $sformatf("%0s at offset %0d tallied %0d; ", kind == 0 ? "late" : "early", offset, seen)};
      end
    end
    check("windows_flags", missed == "" && dut.state == 3'(LOCKED) && lost_events == 0,
          missed == "" ? $sformatf("late and early at each of 32 offsets each tallied once, state %0d, %0d losses",
                                   dut.state, lost_events)
                       : missed);
  endtask

  // every register after reset against the register table, given as ADDRESS:VALUE,...
  task automatic case_reset_values(input string resets);
    logic error;
    logic [31:0] value;
    string entries[$];
    string entry = "";
    string detail = "";
    bit ok = 1;

    for (int i = 0; i <= resets.len(); i++) begin
      if (i == resets.len() || resets[i] == ",") begin
        entries.push_back(entry);
        entry = "";
      end else begin
        entry = {entry, string'(resets[i])};
      end
    end

    reset_logic();
    foreach (entries[k]) begin
      int colon = -1;
      int address;
      longint expected;
      for (int i = 0; i < entries[k].len(); i++)
        if (entries[k][i] == ":") colon = i;
      if (colon < 1 || colon == entries[k].len() - 1)
        $fatal(1, "tb_logic: reset table entry %s is not ADDRESS:VALUE", entries[k]);
      address = int'(number(entries[k].substr(0, colon - 1), "reset address", "+reset_table"));
      expected = longint'(number(entries[k].substr(colon + 1, entries[k].len() - 1), "reset value", "+reset_table"));
      read_reg(8'(address), value, error);
      ok &= !error && longint'(value) == expected;
      detail = {detail, $sformatf("0x%02h 0x%0h%0s ", address, value,
                                  (!error && longint'(value) == expected) ? "" : $sformatf(" (table 0x%0h)", expected))};
    end
    check("reset_values", ok && entries.size() > 0, detail);
  endtask

  function automatic real abs_real(input real x);
    return x < 0 ? -x : x;
  endfunction

  initial begin
    string name;
    int n;
    real offset;
    if (!$value$plusargs("case=%s", name)) $fatal(1, "tb_logic: no +case=NAME");
    #1;
    case (name)
      "lock": begin
        int phase;
        if (!$value$plusargs("n=%d", n) || n < 12 || n > 19) $fatal(1, "tb_logic: lock needs +n=12..19");
        if (!$value$plusargs("phase=%d", phase)) phase = -1;
        else if (phase < 0 || phase > 15) $fatal(1, "tb_logic: lock takes +phase=0..15");
        case_lock(n, phase);
      end
      "boundary": begin
        int b, count;
        if (!$value$plusargs("band=%d", b) || !$value$plusargs("count=%d", count) || b < 0 || b > 7)
          $fatal(1, "tb_logic: boundary needs +band=0..7 and +count=C");
        case_boundary(b, count);
      end
      "slow": case_slow();
      "held": begin
        int after;
        if (!$value$plusargs("offset=%f", offset) || !$value$plusargs("after_lock=%d", after))
          $fatal(1, "tb_logic: held needs +offset=PCT and +after_lock=0|1");
        case_held(16, offset, after != 0);
      end
      "relock": case_relock(16);
      "handover": begin
        if (!$value$plusargs("n=%d", n) || n < 12 || n > 19) $fatal(1, "tb_logic: handover needs +n=12..19");
        case_handover(n);
      end
      "registers": case_registers();
      "tie_phase": begin
        int phase;
        if (!$value$plusargs("phase=%d", phase) || phase < 0 || phase > 15)
          $fatal(1, "tb_logic: tie_phase needs +phase=0..15");
        case_tie_phase(phase);
      end
      "tie_exact": case_tie_exact();
      "edge": begin
        int end_band, phase;
        real edge_count;
        if (!$value$plusargs("band=%d", end_band) || !(end_band inside {0, 7})
            || !$value$plusargs("count=%f", edge_count) || edge_count < 24 || edge_count > 40)
          $fatal(1, "tb_logic: edge needs +band=0 or 7 and +count=24..40");
        if (!$value$plusargs("phase=%d", phase)) phase = -1;
        else if (phase < 0 || phase > 15) $fatal(1, "tb_logic: edge takes +phase=0..15");
        case_edge(end_band, edge_count, phase);
      end
      "windows": case_windows();
      "reset_values": begin
        string resets;
        if (!$value$plusargs("reset_table=%s", resets)) $fatal(1, "tb_logic: reset_values needs +reset_table=");
        case_reset_values(resets);
      end
      default: $fatal(1, "tb_logic: unknown case %s", name);
    endcase
    if (handovers.size() > 0 || name == "handover") check_handover("handover");
    $display("summary checks=%0d failed=%0d time_us=%.2f", checks, failures, $realtime / 1e6);
    $finish;
  end

endmodule
