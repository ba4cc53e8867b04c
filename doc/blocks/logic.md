# Logic

The logic runs from the 80 MHz reference after the two kit inverters. It holds the register block, the sequencer with its band search, the modulus-80 accumulator that sets the divide ratio and the DTC code, the gain LMS, the offset loop that drives the pump's bleed, and lock detection. Every register of the reference domain is clocked on the falling reference edge, and every output to the analog blocks comes from a register or, during reset, from a preset input. The outputs therefore move once a cycle, about 6 ns ahead of the divider edge that uses them.

The sources are `rtl/synth_logic.sv` (top level, sequencer and band search), `rtl/synth_registers.sv`, `rtl/synth_accumulator.sv`, `rtl/synth_calibration.sv` (gain LMS and offset loop) and `rtl/synth_lock.sv` (divider count and lock detection).

## Ports

| Port | Direction | Width | Use |
|---|---|---|---|
| clk | in | 1 | reference after two kit inverters |
| rst_n | in | 1 | asynchronous reset, active low |
| we, addr, wdata | in | 1, 3, 16 | register write, sampled on the falling edge |
| rdata | out | 16 | register read, valid from the falling edge after addr is set |
| band_preset | in | 4 | band register while rst_n is low |
| gain_preset | in | 14 | DTC_GAIN while rst_n is low (capped like a write) |
| bleed_preset | in | 5 | bleed code while rst_n is low |
| ctrl_preset | in | 8 | CTRL while rst_n is low |
| sign | in | 1 | PFD arbiter, high when UP rose first |
| div | in | 1 | divider output, counted on its rising edge |
| vtune_low, vtune_high | in | 1, 1 | vtune_window comparators, asynchronous |
| en | out | 1 | bias, LDO and oscillator enable |
| pre | out | 1 | loop-filter preset, high holds vtune at 0.9 V |
| band | out | 4 | oscillator band, b3 the MSB, band 0 the highest |
| p, s | out | 4, 2 | program and swallow counts, ratio 4p + s |
| code | out | 10 | DTC code, c9 the MSB |
| trim | out | 3 | pump current trim (ICP) |
| bleed | out | 5 | pump bleed, offset binary, 16 is zero current |
| residue | out | 7 | residue r that belongs to the code beside it, for benches |
| status | out | 16 | the STATUS register |

The presets are sampled continuously while rst_n is low, and during reset the outputs show the values that follow from them without any clock edge. At the chip top level the presets are tied to constants (band 8, the gain of the DTC at tt, bleed 16, CTRL 0).

## Registers

Writes and reads are sampled on the falling edge, so a master drives the port from the rising edge. The reset values of CHANNEL, LMS_STEP and ICP are module parameters, and CTRL, the band, DTC_GAIN and the bleed come from the preset inputs.

| Address | Register | Write | Read | Reset |
|---|---|---|---|---|
| 0 | CTRL | [0] enable, [1] start (a pulse, reads 0), [2] warm start, [3] LMS enable, [4] band hold, [5] gain hold | as written | ctrl_preset |
| 1 | CHANNEL | [6:0] MHz above 2400, 0 to 83 | as written | CHANNEL_RESET = 40 |
| 2 | DTC_GAIN | [13:0] g, unsigned with 8 fractional bits, capped at 3315 | g in use, live | gain_preset |
| 3 | LMS_STEP | [3:0] gain shift, [11:8] offset shift | as written | LMS_STEP_RESET = 0x0408 |
| 4 | BAND | [4:0] band code, 0 to 15, [7] override enable | [3:0] band in use, [7] override, [11:8] band found by the last search | band_preset, override clear |
| 5 | ICP | [2:0] pump trim | as written | ICP_RESET = 4 |
| 6 | STATUS | writing 1 clears [1] and [7] | see below | 0, state from ctrl_preset |
| 7 | COUNT | none | [9:0] count of the last band-search trial, [15:11] bleed code | 0, bleed_preset |

STATUS bits:

| Bit | Name | Meaning |
|---|---|---|
| 0 | lock | two consecutive windows counted exactly 256 divider edges with vtune inside the window |
| 1 | loss of lock | set when lock drops, held until cleared by a write or a new start |
| 2 | band search failed | no lock within the bounded wait after the search, loop left open |
| 3 | gain at limit | g is 0 or 3315 |
| 4 | offset at limit | bleed code is 0 or 31 |
| 5 | vtune low | synchronised vtune_low |
| 6 | vtune high | synchronised vtune_high |
| 7 | write refused | a bad write was refused, held until cleared |
| 10:8 | state | sequencer state, see below |
| 11 | sign | last sampled sign |

## Bad writes

A bad write changes no register and no running state. It sets STATUS[7], which stays set until a write of 1 to that bit.

| Write | Answer |
|---|---|
| CHANNEL above 83 (wdata as a whole) | refused, the channel in use is kept |
| BAND code above 15 (wdata[4:0]) | refused, band and override are kept |
| any register except CTRL and STATUS while the band search runs (state 2) | refused, the search goes on |
| COUNT | refused |

CTRL is always accepted, so enable can be cleared or a start given during a search. Bits [7:6] of CTRL are ignored and read 0.

## Sequencer

| State | Code | en | pre | Accumulator | Leaves when |
|---|---|---|---|---|---|
| IDLE | 0 | low | high | stopped | enable is set: to TRACK with warm start, else to SETTLE |
| SETTLE | 1 | high | high | stopped | SETTLE_CYCLES (320, 4 µs) have passed: to SEARCH, or to ACQUIRE when the search is skipped |
| SEARCH | 2 | high | high | stopped, ratio N, code 0 | five trials are done: to ACQUIRE |
| ACQUIRE | 3 | high | low | running | lock: to TRACK; LOCK_WAIT_CYCLES (2048) without lock: to FAILED |
| TRACK | 4 | high | low | running, LMS and offset loop on | never by itself |
| FAILED | 5 | high | high | stopped | start or enable cleared |

Clearing enable returns every state to IDLE. A start (CTRL[1] written as 1 while enable is set) restarts from SEARCH, or from ACQUIRE when the search is skipped, or from TRACK with warm start, without the settling wait. The search is skipped when BAND's override or CTRL's band hold is set.
