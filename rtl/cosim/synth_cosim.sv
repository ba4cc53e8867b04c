// d_cosim wrapper of the logic, preset for the loop benches. It has one vector
// each way because Verilator's port list does not keep the declaration order.

module synth_cosim #(
  parameter logic [6:0]  CHANNEL       = 7'd40,
  parameter int unsigned PRESET_CYCLES = 0
) (
  input  logic [20:0] in_vec,
  output logic [36:0] out_vec
);

  logic        clock;
  logic        rst_n;
  logic        sign;
  logic [3:0]  band_in;
  logic [13:0] gain_in;

  assign {clock, rst_n, sign, band_in, gain_in} = in_vec;

  logic        en;
  logic        pre;
  logic [3:0]  band;
  logic [3:0]  p;
  logic [1:0]  s;
  logic [9:0]  code;
  logic [2:0]  trim;
  logic [4:0]  bleed;
  logic [6:0]  residue;

  synth_logic #(
    .CTRL_RESET   (5'b00001),
    .CHANNEL_RESET(CHANNEL),
    .PRESET_CYCLES(PRESET_CYCLES)
  ) logic_core (
    .clk        (clock),
    .rst_n,
    .we         (1'b0),
    .addr       (3'd0),
    .wdata      (16'd0),
    .rdata      (),
    .band_preset(band_in),
    .gain_preset(gain_in),
    .sign,
    .en,
    .pre,
    .band,
    .p,
    .s,
    .code,
    .trim,
    .bleed,
    .residue,
    .status     ()
  );

  // Pass the band field through during reset so the oscillator sees its band
  // from the first time step, before any clock edge has loaded the register.
  logic [3:0] band_out;

  assign band_out = rst_n ? band : band_in;

  assign out_vec = {en, pre, band_out, p, s, code, trim, bleed, residue};

endmodule
