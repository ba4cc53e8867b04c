// Reset test: every output known during and after reset
`timescale 1ps / 1ps

module reset_test;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        we = 1'b0;
  logic [2:0]  addr = 3'd0;
  logic [15:0] wdata = 16'd0;
  logic [3:0]  band_preset = 4'd8;
  logic [13:0] gain_preset = 14'd1785;
  logic [4:0]  bleed_preset = 5'd16;
  logic [7:0]  ctrl_preset = 8'd0;
  logic        sign = 1'b0;
  logic        div = 1'b0;
  logic        vtune_low = 1'b0;
  logic        vtune_high = 1'b0;

  wire [15:0] rdata;
  wire        en, pre;
  wire [3:0]  band, p;
  wire [1:0]  s;
  wire [9:0]  code;
  wire [2:0]  trim;
  wire [4:0]  bleed;
  wire [6:0]  residue;
  wire [15:0] status;

  synth_logic dut (.*);

  always #6250 clk = ~clk;

  // divider running near 80 MHz, unrelated to the reference
  initial begin
    #3000;
    forever begin
      div = 1'b1;
      #3300 div = 1'b0;
      #9150;
    end
  end

  wire [68:0] outputs = {rdata, en, pre, band, p, s, code, trim, bleed, residue, status};

  // output bits seen unknown at any sample
  logic [68:0] ever_unknown = '0;
  integer samples = 0;

  task automatic sample(input string when);
    for (int index = 0; index < 69; index++)
      if (outputs[index] === 1'bx || outputs[index] === 1'bz) begin
        if (!ever_unknown[index]) $display("output bit %0d unknown %s at %0t", index, when, $time);
        ever_unknown[index] = 1'b1;
      end
    samples = samples + 1;
  endtask

  initial begin
    // unknown at power-up, then asserted before any clock edge
    #500 rst_n = 1'b0;
    #500 sample("in reset before a clock edge");
    repeat (4) @(negedge clk);
    #100 sample("in reset");

    // released from a rising edge, then a register sweep and a start
    @(posedge clk) rst_n = 1'b1;
    repeat (64) begin
      @(negedge clk) #100 sample("after reset");
    end
    for (int address = 0; address < 8; address++) begin
      @(posedge clk) addr = address[2:0];
      @(negedge clk) #100 sample("reading");
    end
    @(posedge clk) begin we = 1'b1; addr = 3'd0; wdata = 16'h0001; end
    @(posedge clk) we = 1'b0;
    repeat (512) begin
      @(negedge clk) #100 sample("enabled");
    end

    // warm reset in the middle of a run
    @(posedge clk) begin rst_n = 1'b0; ctrl_preset = 8'h05; end
    #1000 sample("second reset");
    @(posedge clk) rst_n = 1'b1;
    repeat (64) begin
      @(negedge clk) #100 sample("after warm reset");
    end

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", $countones(ever_unknown));
    $finish;
  end

endmodule
