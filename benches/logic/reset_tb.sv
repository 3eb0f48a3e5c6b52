`timescale 1ns/1ps
// Reset test: every output of pll_ctrl must be known during and after reset
module reset_tb;

  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [7:0]  paddr = 8'h00;
  logic [31:0] pwdata = 32'h0;
  logic        fb = 1'b0;
  logic        late = 1'b0;
  logic        early = 1'b0;

  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;
  logic        irq;
  logic        pd;
  logic        hold;
  logic [1:0]  hold_level;
  logic [2:0]  band;
  logic [2:0]  p;
  logic [1:0]  s;

  pll_ctrl dut (
    .ref_clk, .rst_n, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr, .irq,
    .fb, .late, .early, .pd, .hold, .hold_level, .band, .p, .s
  );

  always #10 ref_clk = ~ref_clk;

  // fb runs on its own, a little off the reference
  initial begin
    #3;
    forever #10.3 fb = ~fb;
  end

  bit unknown[10];
  string names[10] = '{"prdata", "pready", "pslverr", "irq", "pd", "hold", "hold_level", "band", "p", "s"};

  task automatic look();
    unknown[0] |= $isunknown(prdata);
    unknown[1] |= $isunknown(pready);
    unknown[2] |= $isunknown(pslverr);
    unknown[3] |= $isunknown(irq);
    unknown[4] |= $isunknown(pd);
    unknown[5] |= $isunknown(hold);
    unknown[6] |= $isunknown(hold_level);
    unknown[7] |= $isunknown(band);
    unknown[8] |= $isunknown(p);
    unknown[9] |= $isunknown(s);
  endtask

  initial begin
    int count;

    // in reset
    repeat (2) @(posedge ref_clk);
    #1 look();

    // after reset, idle bus
    @(negedge ref_clk) rst_n = 1'b1;
    repeat (8) begin
      @(posedge ref_clk);
      #1 look();
    end

    // a read in the access phase
    @(negedge ref_clk) begin psel = 1'b1; paddr = 8'h0C; end
    @(negedge ref_clk) penable = 1'b1;
    #5 look();
    @(negedge ref_clk) begin psel = 1'b0; penable = 1'b0; end

    count = 0;
    foreach (unknown[i]) begin
      if (unknown[i]) begin
        $display("unknown output: %s", names[i]);
        count++;
      end
    end
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule
