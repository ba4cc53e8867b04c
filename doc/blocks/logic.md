# Logic

The logic runs from the 80 MHz reference after the two kit inverters. It holds the register block, a start-up sequencer and the modulus-80 accumulator that sets the divide ratio and the DTC code. Every register is clocked on the falling reference edge and every output to the analog blocks comes straight from a register. The outputs therefore move once per cycle, about 6 ns ahead of the divider edge that uses them, and never glitch. The band search, the gain LMS, the offset loop and lock detection are not built yet, and the rules they must follow are given at the end.

The sources are `rtl/synth_logic.sv` (top level and sequencer), `rtl/synth_registers.sv` and `rtl/synth_accumulator.sv`.

## Ports

| Port | Direction | Width | Use |
|---|---|---|---|
| clk | in | 1 | reference after two kit inverters |
| rst_n | in | 1 | asynchronous reset, active low |
| we, addr, wdata | in | 1, 3, 16 | register write, sampled on the falling edge |
| rdata | out | 16 | register read, one cycle after addr |
| band_preset | in | 4 | loaded into BAND while rst_n is low |
| gain_preset | in | 14 | loaded into DTC_GAIN while rst_n is low |
| sign | in | 1 | PFD arbiter, sampled on the falling edge |
| en | out | 1 | bias and LDO enable |
| pre | out | 1 | loop-filter preset |
| band | out | 4 | oscillator band, b3 is the MSB |
| p, s | out | 4, 2 | program and swallow counts, ratio 4p + s |
| code | out | 10 | DTC code, c9 is the MSB |
| trim | out | 3 | pump current trim |
| bleed | out | 5 | pump bleed, held at 16 (zero current) |
| residue | out | 7 | residue of the present code, for benches |
| status | out | 16 | the STATUS register |

The sign from the arbiter is valid from 2 ns after the later PFD edge until the next reference edge, so we sample it on the falling edge without a synchroniser. At the chip top level band_preset and gain_preset are tied to constants.

## Registers

Writes and reads use the falling edge, so a master should drive the port from the rising edge. The reset values of CTRL, CHANNEL, LMS_STEP and ICP are module parameters.

| Address | Register | Bits | Reset |
|---|---|---|---|
| 0 | CTRL | [0] enable, [1] start, [2] LMS enable, [3] band hold, [4] gain hold | CTRL_RESET = 0 |
| 1 | CHANNEL | [6:0] MHz above 2400, 0 to 83 | CHANNEL_RESET = 40 |
| 2 | DTC_GAIN | [13:0] g, unsigned with 8 fractional bits, capped at 3315 | gain_preset |
| 3 | LMS_STEP | [3:0] gain step, [11:8] offset step, both right shifts | 0x0408 |
| 4 | BAND | [3:0] override code, [4] override enable, read [11:8] band applied | band_preset, override set |
| 5 | ICP | [2:0] pump trim | 4 |
| 6 | STATUS | [0] lock, [1] loss of lock, [2] band search failed, [3] gain at limit, [4] offset at limit, [9:8] sequencer state, [12] last sign | read only |
| 7 | COUNT | [9:0] last band-search count, [15:11] bleed code | read only |

Only CTRL.enable, CHANNEL, DTC_GAIN, BAND[3:0] and ICP act in this version. STATUS bits 0, 1, 2 and 4 and the search count read as zero. Every load of DTC_GAIN is capped at 3315 (12.949), which is 1023/79 rounded down to the gain's resolution, so the largest residue (79) never asks for more than full scale.

## Accumulator and DTC code

For channel f = 2400 + CHANNEL MHz we use N = floor(f / 80) and k = f − 80 N. Each running cycle the accumulator adds k modulo 80, and the carry c gives the ratio N + c, sent as p and s.

| Ratio | p | s |
|---|---|---|
| 30 | 7 | 2 |
| 31 | 7 | 3 |
| 32 | 8 | 0 |

The residue r of a step is the accumulator after the add. The counters load p and s at the divider edge that opens the N + c cycle, and the edge that closes it is early by r/80 of an oscillator period. That edge comes one reference cycle later, so the code round(g · r) goes out on the falling edge after the p and s of its step. The code saturates at 1023. At an integer channel (k = 0) r stays at 0 and so does the code.

Here is the start at 2440 MHz (k = 40) with g = 2577/256 = 10.066. Each row is one falling edge.

| Edge | Ratio | p | s | code | residue output |
|---|---|---|---|---|---|
| first running edge | 30 | 7 | 2 | 0 | 0 |
| 2 | 31 | 7 | 3 | 403 | 40 |
| 3 | 30 | 7 | 2 | 0 | 0 |
| 4 | 31 | 7 | 3 | 403 | 40 |

The residue output always belongs to the code beside it, so a bench can compare the DTC delay with r/80 of a period at the same divider edge. While the accumulator is stopped the counters hold N (p = 7, s = 2 below 2480 and s = 3 above), the code is 0 and the accumulator is cleared.

## Sequencer

| State | en | pre | Accumulator | Leaves when |
|---|---|---|---|---|
| IDLE (0) | low | high | stopped | CTRL.enable is set |
| PRESET (1) | high | high | stopped | PRESET_CYCLES cycles have passed |
| RUN (2) | high | low | running | CTRL.enable is cleared (back to IDLE) |

PRESET_CYCLES defaults to 256 (3.2 µs). With PRESET_CYCLES at 0 IDLE goes straight to RUN. If CTRL_RESET has enable set and PRESET_CYCLES is 0, the sequencer resets straight into RUN, so a bench that starts in lock never sees en low or pre high. The band output follows BAND[3:0] until the band search lands.

## Co-simulation

The loop decks run the logic in Verilator through d_cosim. `rtl/cosim/synth_cosim.sv` wraps synth_logic with CTRL.enable set, CHANNEL 40 and PRESET_CYCLES 0, and takes the band and gain presets from its input vector while rst_n is low. During reset it also passes the band field straight to the band output, so the oscillator sees its band before the first clock edge. The register port is tied off.

Build the library from the repository root:

```
rtl/cosim/build.sh build/cosim
```

This writes `build/cosim/synth_cosim.so`. Extra arguments go to Verilator, for example `rtl/cosim/build.sh build/cosim -GCHANNEL=1` for 2401 MHz. The script runs Verilator and links our own shim `rtl/cosim/cosim_shim.cpp` instead of calling `ngspice vlnggen`, because the stock shim shifts a 32-bit `int` and would scramble the upper bits of the 37-bit output vector. Nothing is compiled with `-march=native`.

d_cosim opens the library relative to the folder that ngspice runs in. A deck run from `build/work/rtl` therefore uses

```
acore [clock rst_n sign bi3 bi2 bi1 bi0 g13 g12 g11 g10 g9 g8 g7 g6 g5 g4 g3 g2 g1 g0]
+ [en pre b3 b2 b1 b0 p3 p2 p1 p0 s1 s0 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
+ t2 t1 t0 o4 o3 o2 o1 o0 r6 r5 r4 r3 r2 r1 r0] logic
.model logic d_cosim simulation="../../cosim/synth_cosim.so" delay=300p
```

with digital nets from adc_bridge on the inputs and dac_bridge on the outputs. The first net of each list is the MSB of the vector. The delay of 300 ps stands for the clock-to-output time of the flops, and the kit buffers at the top level follow the bridges. Set the bridge delays and edges explicitly, because they default to 1 ns.

Input vector (21 bits):

| d_cosim index | in_vec bit | Signal |
|---|---|---|
| 0 | 20 | clock |
| 1 | 19 | rst_n |
| 2 | 18 | sign |
| 3 to 6 | 17 to 14 | band[3] to band[0] |
| 7 to 20 | 13 to 0 | gain[13] to gain[0] |

Output vector (37 bits):

| d_cosim index | out_vec bit | Signal |
|---|---|---|
| 0 | 36 | en |
| 1 | 35 | pre |
| 2 to 5 | 34 to 31 | band[3] to band[0] |
| 6 to 9 | 30 to 27 | p[3] to p[0] |
| 10 to 11 | 26 to 25 | s[1] to s[0] |
| 12 to 21 | 24 to 15 | code[9] to code[0] |
| 22 to 24 | 14 to 12 | trim[2] to trim[0] |
| 25 to 29 | 11 to 7 | bleed[4] to bleed[0] |
| 30 to 36 | 6 to 0 | r[6] to r[0] |

Note that Verilator only evaluates when an input changes. The outputs read zero at the operating point and take their reset values one d_cosim delay after the first input event. In the smoke deck that event is the first reference edge, and the outputs are valid from 0.375 ns. Verilator is two-state, so an unknown input keeps its last value. The gain preset is loaded on a falling clock edge while rst_n is low, so the deck must hold rst_n low across at least one falling edge.

## Verification

`tests/test_rtl.py` builds `tests/rtl/tb_synth_logic.sv` with Icarus (`iverilog -g2012`) and compares p, s, code and residue over 200 steps with a Python model of the accumulator at channels 0, 1, 40, 79, 80, 81 and 83. It also checks the one-cycle lag (the same data fails against a lag of 0 or 2), the gain cap with g = 16, the register readback, that no output is unknown from one cycle after reset, and that no output moves except on a falling edge. A missing iverilog or vvp fails the test.

`benches/cosim_smoke.sp` drives the wrapper with an 80 MHz pulse through adc_bridge, releases reset at 30 ns and prints p, s, the ratio, the code and the residue just before each of 40 rising edges. It checks them against the accumulator at 2440 MHz with g = 2577/256 and prints the count of mismatches.

```
rtl/cosim/build.sh build/cosim
cd build/work/rtl && taskset -c 0 ngspice -b ../../../benches/cosim_smoke.sp
/work/venv/bin/python -m pytest tests/test_rtl.py
```

| Check | Result |
|---|---|
| test_rtl.py | 11 passed |
| cosim_smoke mismatches | 0 of 40 cycles |
| cosim_smoke code at r = 40 | 403 |
| cosim_smoke en, pre, band, trim, bleed | 1, 0, 5, 4, 16 |

## Rules for the parts still to come

The gain LMS must correlate the sign with the residue minus its mean over the last 16 cycles, not with a fixed centred residue. Once the offset loop has balanced the sign, its threshold moves with the residue pattern, and a fixed centre makes the LMS run the wrong way 1 MHz from an integer channel.

The first stage of the lock counter's synchroniser must be clocked on the falling reference edge, which is about 6 ns from the divider edge in lock. At the rising edge the Gray count in the divider domain changes within the 411 ps range of the DTC and can be read as either count.

Lock must be denied, or cleared, while vtune is outside the usable range of the pump, judged by two comparators on vtune. A loop railed 1 MHz or 100 kHz from the channel still counts exactly in most 256-cycle windows, so the count alone cannot tell.
