// Icarus testbench for synth_logic: prints the launched codes for the pytest reference.
`timescale 1ns / 1ps

module tb_synth_logic;

  localparam real PERIOD = 12.5;
  localparam int PRESET_CYCLES = 3;

  logic        clk = 1'b1;
  logic        rst_n;
  logic        we;
  logic [2:0]  addr;
  logic [15:0] wdata;
  logic [15:0] rdata;
  logic [3:0]  band_preset;
  logic [13:0] gain_preset;
  logic        sign;

  logic        en;
  logic        pre;
  logic [3:0]  band;
  logic [3:0]  p;
  logic [1:0]  s;
  logic [9:0]  code;
  logic [2:0]  trim;
  logic [4:0]  bleed;
  logic [6:0]  residue;
  logic [15:0] status;

  synth_logic #(
    .PRESET_CYCLES(PRESET_CYCLES)
  ) dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // case settings
  int channel = 40;
  int gain = 2577;
  int steps = 200;
  int seed = 1;

  // reset and output checks
  int   unknown_outputs = 0;
  int   off_edge_changes = 0;
  logic checking = 1'b0;
  realtime last_fall = -1.0;

  always @(negedge clk) last_fall = $realtime;

  wire [68:0] outputs = {en, pre, band, p, s, code, trim, bleed, residue, status, rdata};

  always @(posedge clk) begin
    if (checking && $isunknown(outputs)) begin
      unknown_outputs++;
      $display("unknown outputs at %0t ns: %b", $realtime, outputs);
    end
  end

  // Outputs may only move on the falling edge that launches them.
  always @(outputs) begin
    if (rst_n === 1'b1 && $realtime != last_fall) begin
      off_edge_changes++;
      $display("output change off the falling edge at %0t ns", $realtime);
    end
  end

  // register access on the rising edge, half a period ahead of the logic
  task automatic write_register(input logic [2:0] address, input logic [15:0] value);
    @(posedge clk);
    we <= 1'b1;
    addr <= address;
    wdata <= value;
    @(posedge clk);
    we <= 1'b0;
  endtask

  task automatic read_register(input logic [2:0] address);
    @(posedge clk);
    addr <= address;
    @(posedge clk);
    @(posedge clk);
    $display("read %0d %0d", address, rdata);
  endtask

  initial begin
    void'($value$plusargs("channel=%d", channel));
    void'($value$plusargs("gain=%d", gain));
    void'($value$plusargs("steps=%d", steps));
    void'($value$plusargs("seed=%d", seed));
    void'($urandom(seed));

    rst_n = 1'b0;
    we = 1'b0;
    addr = 3'd0;
    wdata = 16'd0;
    sign = 1'b0;
    band_preset = 4'd9;
    gain_preset = gain[13:0];

    // outputs must be known one cycle after reset
    @(negedge clk);
    checking = 1'b1;
    repeat (2) @(posedge clk);
    rst_n <= 1'b1;

    read_register(3'd2);
    read_register(3'd4);
    read_register(3'd5);
    read_register(3'd7);
    write_register(3'd1, 16'(channel));
    read_register(3'd1);
    write_register(3'd0, 16'd1);

    // one line per cycle, sampled where the counters take p and s
    repeat (steps + PRESET_CYCLES + 4) begin
      @(posedge clk);
      sign <= 1'($urandom);
      $display("sample en %0d pre %0d band %0d p %0d s %0d code %0d residue %0d trim %0d bleed %0d",
               en, pre, band, p, s, code, residue, trim, bleed);
    end

    read_register(3'd6);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("off_edge_changes = %0d", off_edge_changes);
    $display("done");
    $finish;
  end

endmodule
