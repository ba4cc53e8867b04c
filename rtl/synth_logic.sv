// Synthesizer logic at the 80 MHz reference: registers, start-up sequencer and
// the fractional accumulator. After reset, with CTRL.enable set, the sequencer
// asserts en, holds the loop-filter preset for PRESET_CYCLES and then releases
// pre and starts the accumulator. Every register is clocked on the falling
// reference edge and every output comes straight from a register, so the
// outputs settle half a period away from the divider edge and never glitch.

module synth_logic #(
  parameter logic [4:0]  CTRL_RESET     = 5'd0,
  parameter logic [6:0]  CHANNEL_RESET  = 7'd40,
  parameter logic [15:0] LMS_STEP_RESET = 16'h0408,
  parameter logic [2:0]  ICP_RESET      = 3'd4,
  parameter int unsigned PRESET_CYCLES  = 256
) (
  input  logic        clk,
  input  logic        rst_n,

  input  logic        we,
  input  logic [2:0]  addr,
  input  logic [15:0] wdata,
  output logic [15:0] rdata,

  input  logic [3:0]  band_preset,
  input  logic [13:0] gain_preset,
  input  logic        sign,

  output logic        en,
  output logic        pre,
  output logic [3:0]  band,
  output logic [3:0]  p,
  output logic [1:0]  s,
  output logic [9:0]  code,
  output logic [2:0]  trim,
  output logic [4:0]  bleed,
  output logic [6:0]  residue,
  output logic [15:0] status
);

  typedef enum logic [1:0] {
    IDLE   = 2'd0,
    PRESET = 2'd1,
    RUN    = 2'd2
  } state_t;

  // With enable preset and no preset hold we reset straight into RUN, so a
  // bench that starts in lock never sees en low or pre high.
  localparam state_t START_STATE =
      (CTRL_RESET[0] && PRESET_CYCLES == 0) ? RUN : IDLE;

  localparam int unsigned COUNT_WIDTH = PRESET_CYCLES > 1 ? $clog2(PRESET_CYCLES) : 1;
  localparam logic [COUNT_WIDTH-1:0] COUNT_LAST = COUNT_WIDTH'(PRESET_CYCLES > 0 ? PRESET_CYCLES - 1 : 0);

  logic        enable;
  logic [6:0]  channel;
  logic [13:0] gain;
  logic        gain_at_limit;
  logic        band_override;
  logic [3:0]  band_code;
  logic [2:0]  icp;
  logic        sign_sample;
  state_t      state;

  // registers
  synth_registers #(
    .CTRL_RESET    (CTRL_RESET),
    .CHANNEL_RESET (CHANNEL_RESET),
    .LMS_STEP_RESET(LMS_STEP_RESET),
    .ICP_RESET     (ICP_RESET)
  ) registers (
    .clk,
    .rst_n,
    .we,
    .addr,
    .wdata,
    .rdata,
    .band_preset,
    .gain_preset,
    .status,
    .band_applied (band),
    .search_count (10'd0),
    .bleed,
    .enable,
    .start        (),
    .lms_enable   (),
    .band_hold    (),
    .gain_hold    (),
    .channel,
    .gain,
    .gain_at_limit,
    .gain_shift   (),
    .offset_shift (),
    .band_override,
    .band_code,
    .icp
  );

  // sequencer
  state_t                 state_next;
  logic [COUNT_WIDTH-1:0] preset_count;

  always_comb begin
    state_next = state;
    case (state)
      IDLE:    if (enable) state_next = PRESET_CYCLES == 0 ? RUN : PRESET;
      PRESET:  if (!enable) state_next = IDLE;
               else if (preset_count == COUNT_LAST) state_next = RUN;
      RUN:     if (!enable) state_next = IDLE;
      default: state_next = IDLE;
    endcase
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= START_STATE;
      preset_count <= '0;
      en           <= START_STATE != IDLE;
      pre          <= START_STATE != RUN;
    end else begin
      state        <= state_next;
      preset_count <= state == PRESET ? preset_count + 1'b1 : '0;
      en           <= state_next != IDLE;
      pre          <= state_next != RUN;
    end
  end

  // accumulator and DTC code
  synth_accumulator #(
    .CHANNEL_RESET(CHANNEL_RESET)
  ) fractional (
    .clk,
    .rst_n,
    .run     (state_next == RUN),
    .channel,
    .gain,
    .p,
    .s,
    .code,
    .residue
  );

  // The arbiter holds sign from 2 ns after the later PFD edge to the next
  // reference edge, so the falling edge samples it without a synchroniser.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) sign_sample <= 1'b0;
    else        sign_sample <= sign;
  end

  // fixed outputs until the band search and offset loop land
  assign band  = band_code;
  assign trim  = icp;
  assign bleed = 5'd16;

  // status: lock, loss of lock, search failed, gain limit, offset limit, state, sign
  assign status = {3'd0, sign_sample, 2'd0, state, 3'd0, 1'b0, gain_at_limit, 1'b0, 1'b0, 1'b0};

endmodule
