// Icarus testbench for synth_logic around a small plant, one case a run
`timescale 1ns / 1ps

module tb_synth_logic;

  localparam real PERIOD = 12.5;

  logic        clk = 1'b1;
  logic        rst_n;
  logic        we;
  logic [2:0]  addr;
  logic [15:0] wdata;
  logic [15:0] rdata;
  logic [3:0]  band_preset;
  logic [13:0] gain_preset;
  logic [4:0]  bleed_preset;
  logic [7:0]  ctrl_preset;
  logic        sign;
  logic        div;
  logic        vtune_low;
  logic        vtune_high;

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
    .SETTLE_CYCLES        (`SETTLE_CYCLES),
    .RESTART_SETTLE_CYCLES(`RESTART_SETTLE_CYCLES),
    .BAND_SETTLE_CYCLES   (`BAND_SETTLE_CYCLES),
    .LOCK_WAIT_CYCLES     (`LOCK_WAIT_CYCLES)
  ) dut (.*);

  // case settings
  string mode = "accumulator";
  int    channel = 40;
  int    gain = 2577;
  int    steps = 200;
  int    seed = 1;
  int    cycles = 4000;
  real   top_mhz = 2700.0;
  real   band_step_mhz = 24.0;
  real   pull_mhz = 30.0;
  real   offset_khz = 0.0;
  real   dtc_lsb_ps = 0.5;
  real   static_ps = 0.0;
  real   noise_ps = 0.3;
  real   bleed_ps = 1.3;
  real   div_delay_ns = 6.0;
  int    step_word = 16'h0508;

  // clock with the ability to hold it during reset
  logic clock_run = 1'b1;

  always #(PERIOD / 2) if (clock_run) clk = ~clk;

  // output checks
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

  // Outputs may only move on the falling edge that launches them, or at reset.
  always @(outputs) begin
    if (rst_n === 1'b1 && $realtime != last_fall) begin
      off_edge_changes++;
      $display("output change off the falling edge at %0t ns", $realtime);
    end
  end

  // plant: oscillator per band, divider at 4p + s, vtune flags
  real frequency_mhz;
  real channel_mhz;
  bit  reachable;
  bit  locked_plant;

  function automatic real band_mhz(input int code_value);
    return top_mhz - band_step_mhz * code_value;
  endfunction

  always @* begin
    channel_mhz  = 2400.0 + channel;
    reachable    = band_mhz(band) - channel_mhz < pull_mhz && channel_mhz - band_mhz(band) < pull_mhz;
    locked_plant = !pre && en && reachable;
  end

  // Open loop the divider counts the band's own frequency at 4p + s. In lock
  // its edge comes div_delay_ns after the falling reference edge, drifting by
  // offset_khz from the channel.
  bit  closed = 1'b0;
  bit  undelayed = 1'b0;
  real nominal_ns;

  initial begin
    div = 1'b0;
    forever begin
      if (!en || mode == "accumulator" || mode == "registers") begin
        closed = 1'b0;
        @(posedge clk);
      end else if (locked_plant) begin
        real shift_ns;
        if (!closed) begin
          @(negedge clk);
          nominal_ns = $realtime + div_delay_ns;
          closed = 1'b1;
        end else begin
          nominal_ns += PERIOD * (1.0 - offset_khz / (channel_mhz * 1000.0));
        end
        // before the DTC the divider edge is early by r/80 of a period
        shift_ns = undelayed ? real'(residue) * 1.0e3 / channel_mhz / 80.0 : 0.0;
        #(nominal_ns - shift_ns - $realtime);
        div = 1'b1;
        #1.0;
        div = 1'b0;
      end else begin
        real oscillator_mhz;
        closed = 1'b0;
        oscillator_mhz = pre ? band_mhz(band) : band_mhz(band) + (band_mhz(band) > channel_mhz ? -pull_mhz : pull_mhz);
        #((4 * p + s) * 1000.0 / oscillator_mhz - 1.0);
        div = 1'b1;
        #1.0;
        div = 1'b0;
      end
    end
  end

  // band trials
  always @(negedge clk) if (dut.trial_window) $display("trial %0d", band);

  bit rail = 1'b0;

  always @* begin
    if (rail) begin
      vtune_low  = 1'b0;
      vtune_high = 1'b1;
    end else if (mode == "accumulator" || mode == "registers" || pre || locked_plant) begin
      vtune_low  = 1'b0;
      vtune_high = 1'b0;
    end else begin
      vtune_high = band_mhz(band) < channel_mhz;
      vtune_low  = band_mhz(band) >= channel_mhz;
    end
  end

  // Sign at the PFD: the divider edge is early by r/80 of a period and late
  // by the DTC delay, the static offset and the bleed's shift of the lock point.
  real edge_ps;
  real bleed_shift_ps = 0.0;
  int  noise_state = 1;

  function automatic real noise();
    int total = 0;
    for (int i = 0; i < 4; i++) begin
      noise_state = noise_state * 1103515245 + 12345;
      total += (noise_state >>> 16) & 16'hffff;
    end
    return (real'(total) / 65536.0 - 2.0) * 1.732;
  endfunction

  // The bleed is a current that the loop integrates, so a code moves the lock
  // point at the loop's pace (about 16 cycles) rather than at the next edge.
  always @(posedge clk) begin
    bleed_shift_ps += ((int'(bleed) - 16) * bleed_ps - bleed_shift_ps) / 16.0;
    edge_ps = -real'(residue) * 1.0e6 / channel_mhz / 80.0 + real'(code) * dtc_lsb_ps
              + static_ps - bleed_shift_ps + noise_ps * noise();
    sign <= edge_ps > 0.0;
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

  task automatic report();
    $display("state %0d status %0d band %0d bleed %0d gain %0d en %0d pre %0d",
             status[10:8], status, band, bleed, dut.gain, en, pre);
  endtask

  // cycles from release to the first status change of interest
  int lock_cycle = -1;
  int track_cycle = -1;
  int failed_cycle = -1;
  int loss_cycle = -1;
  int cycle = 0;
  int trace = 0;
  logic [2:0] last_state = 3'd7;

  always @(negedge clk) begin
    if (rst_n === 1'b1) begin
      cycle++;
      if (status[0] && lock_cycle < 0) lock_cycle = cycle;
      if (status[10:8] == 3'd4 && track_cycle < 0) track_cycle = cycle;
      if (status[10:8] == 3'd5 && failed_cycle < 0) failed_cycle = cycle;
      if (status[1] && loss_cycle < 0) loss_cycle = cycle;
      if (status[10:8] != last_state) $display("state %0d at %0d", status[10:8], cycle);
      last_state = status[10:8];
      if (trace > 0 && cycle % trace == 0)
        $display("trace %0d gain %0d bleed %0d lock %0d", cycle, dut.gain, bleed, status[0]);
    end
  end

  int high_signs;


  initial begin
    void'($value$plusargs("mode=%s", mode));
    void'($value$plusargs("channel=%d", channel));
    void'($value$plusargs("gain=%d", gain));
    void'($value$plusargs("steps=%d", steps));
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("top=%f", top_mhz));
    void'($value$plusargs("pull=%f", pull_mhz));
    void'($value$plusargs("offset_khz=%f", offset_khz));
    void'($value$plusargs("lsb=%f", dtc_lsb_ps));
    void'($value$plusargs("static=%f", static_ps));
    void'($value$plusargs("noise=%f", noise_ps));
    void'($value$plusargs("delay=%f", div_delay_ns));
    void'($value$plusargs("lms_step=%h", step_word));
    void'($value$plusargs("trace=%d", trace));
    rail = $test$plusargs("rail");
    undelayed = $test$plusargs("undelayed");
    noise_state = seed;

    rst_n = 1'b0;
    we = 1'b0;
    addr = 3'd0;
    wdata = 16'd0;
    band_preset = 4'd9;
    gain_preset = gain[13:0];
    bleed_preset = 5'd16;
    ctrl_preset = 8'd0;
    void'($value$plusargs("band_preset=%d", band_preset));
    void'($value$plusargs("bleed_preset=%d", bleed_preset));
    void'($value$plusargs("ctrl_preset=%d", ctrl_preset));

    if (mode == "reset") begin
      // reset values must reach the outputs with the clock stopped
      clock_run = 1'b0;
      #3;
      $display("reset en %0d pre %0d band %0d p %0d s %0d code %0d trim %0d bleed %0d residue %0d status %0d rdata %0d",
               en, pre, band, p, s, code, trim, bleed, residue, status, rdata);
      $display("unknown_outputs = %0d", $isunknown(outputs) ? 1 : 0);
      $display("done");
      $finish;
    end

    // outputs must be known from the first falling edge in reset
    @(negedge clk);
    checking = 1'b1;
    repeat (2) @(posedge clk);
    rst_n <= 1'b1;

    if (mode == "accumulator") begin
      read_register(3'd2);
      read_register(3'd4);
      read_register(3'd5);
      read_register(3'd7);
      write_register(3'd1, 16'(channel));
      read_register(3'd1);
      write_register(3'd0, 16'b101);

      // one line per cycle, sampled where the counters take p and s
      repeat (steps + 4) begin
        @(posedge clk);
        $display("sample en %0d pre %0d band %0d p %0d s %0d code %0d residue %0d trim %0d bleed %0d",
                 en, pre, band, p, s, code, residue, trim, bleed);
      end
      read_register(3'd6);
    end else if (mode == "registers") begin
      write_register(3'd1, 16'd83);
      read_register(3'd1);
      read_register(3'd6);
      write_register(3'd1, 16'd84);
      read_register(3'd1);
      read_register(3'd6);
      write_register(3'd6, 16'h0080);
      read_register(3'd6);
      write_register(3'd4, 16'h008c);
      read_register(3'd4);
      write_register(3'd4, 16'h0010);
      read_register(3'd4);
      read_register(3'd6);
      write_register(3'd6, 16'h0080);
      write_register(3'd7, 16'h0000);
      read_register(3'd6);
      write_register(3'd6, 16'h0080);
      write_register(3'd3, 16'h0305);
      read_register(3'd3);
      write_register(3'd5, 16'h0006);
      read_register(3'd5);
      write_register(3'd2, 16'd5000);
      read_register(3'd2);
      write_register(3'd0, 16'h00ff);
      read_register(3'd0);
      read_register(3'd6);
    end else begin
      // closed-loop cases: CTRL comes from its preset or from one write
      if (mode == "busy") begin
        write_register(3'd0, 16'b00001);
        wait (status[10:8] == 3'd2);
        write_register(3'd1, 16'd41);
        read_register(3'd1);
        write_register(3'd5, 16'd7);
        read_register(3'd5);
        read_register(3'd6);
      end else begin
        write_register(3'd1, 16'(channel));
        write_register(3'd3, 16'(step_word));
        if (ctrl_preset == 8'd0) write_register(3'd0, 16'b01001);
      end

      if (mode == "loss") begin
        wait (status[0]);
        repeat (300) @(posedge clk);
        rail = 1'b1;
        repeat (20) @(posedge clk);
        rail = 1'b0;
        report();
      end

      if (mode == "restart") begin
        wait (status[0]);
        write_register(3'd0, 16'b01011);
        repeat (10) @(posedge clk);
        report();
        track_cycle = -1;
        lock_cycle = -1;
      end

      if (mode == "channel") begin
        wait (status[0]);
        write_register(3'd1, 16'd80);
        repeat (4) @(posedge clk);
        report();
        read_register(3'd1);
        lock_cycle = -1;
      end

      high_signs = 0;
      repeat (cycles) begin
        @(posedge clk);
        high_signs += sign;
      end
      report();
      read_register(3'd4);
      read_register(3'd6);
      read_register(3'd7);
      read_register(3'd2);
      $display("high_signs = %0d", high_signs);
    end

    $display("lock_cycle = %0d", lock_cycle);
    $display("track_cycle = %0d", track_cycle);
    $display("failed_cycle = %0d", failed_cycle);
    $display("loss_cycle = %0d", loss_cycle);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("off_edge_changes = %0d", off_edge_changes);
    $display("done");
    $finish;
  end

endmodule
