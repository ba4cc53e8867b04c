# Counters

The counters close the pulse-swallow divider around the 4/5 prescaler. A 4-bit program counter counts prescaler output cycles from p down to 1, and a 2-bit swallow counter counts from s down to 0 and holds mc high while it is above zero. The first s prescaler cycles of a divider cycle therefore divide by 5 and the remaining p - s by 4, which gives 4p + s input cycles. At terminal count both counters load p and s, so the new values apply to the cycle that starts at that edge. A retiming flip-flop makes div from the prescaler clock, so every div edge comes one clock-to-output delay after the prescaler edge that ends the cycle, whatever p and s are.

The block is built from sky130_fd_sc_hd cells, simulated from their transistor netlists: nine flip-flops on the counter clock, one on the div clock, two clock buffers and ten gates. It draws 0.24 mW at tt with the oscillator at 2440 MHz.

## Ports

| Port | Direction | Use |
|---|---|---|
| vdd | supply | 1.8 V |
| vss | supply | ground |
| ck | in | prescaler output, rising edges count (a clkbuf_1 and a clkbuf_2 input, about 5 fF) |
| p0 .. p3 | in | program count, p3 is the MSB, from kit buffers |
| s0, s1 | in | swallow count, s1 is the MSB, from kit buffers |
| mc | out | high makes the prescaler divide by 5 |
| div | out | high for the first two prescaler cycles of every divider cycle, drives the DTC input |

p and s are sampled only at the terminal-count edge (the div rising edge). The logic changes them about 6 ns before that edge and holds them about 6 ns after, which is far outside the 0.1 ns setup of the scan flip-flops.

## Operation

Every counter bit is a scan flip-flop (sdfxbp_1). The scan input carries p or s and the scan enable is the registered terminal count `load`, so the load path adds no gate delay. The program counter decrements through an xnor2, a nor2 with an xor2, and a nor3 with an xor2 on bits 1 to 3. Terminal count is decoded one state early (state 2, by one nor4b) and registered, so `load` is high exactly during the cycle in which the counter holds 1.

The swallow counter needs only two nor2 gates, because it counts 3, 2, 1, 0 and then stops. mc is its own scan flip-flop, and its next value is simply the swallow MSB (the counter is still above zero after the next edge only if it is at 2 or 3 now). At the load edge it takes s0 or s1 instead. mc therefore switches one clock-to-output delay after ck, with no gate in between.

div comes from a dfxtp_2 whose D input is `load` or (`first` and div), where `first` is `load` delayed by one cycle. It rises at the load edge and falls two prescaler cycles later. `first` can only hold div high, so a stray `first` left by power-up never makes a div edge without a load. The div flip-flop has a clock buffer of its own, so the data-dependent clock-pin load of the nine counter flip-flops cannot shift the div edge.

For example, at channel 2440 the logic alternates p = 7, s = 2 and p = 7, s = 3. In the ratio-31 cycle the prescaler cycles are 5, 5, 5, 4, 4, 4, 4 input periods long, mc is high for the first three, and div is high for the first two (4.1 ns). The last prescaler cycle of both ratios divides by 4 with mc low, so the prescaler is in the same state at every div edge. The counter flip-flops that load different values sit behind the other clock buffer.

The prescaler samples mc at the input edge three periods after the one that raised its output. mc therefore has three input periods from that edge to settle, and the prescaler's own clock-to-output delay is part of that time. We keep s <= p - 1 so that the last prescaler cycle always divides by 4, and the div logic needs p >= 3 (at p = 2 div never falls). Within those rules any ratio from 12 to 63 can be set, but the testbenches check only 30, 31 and 32.

There is no reset. From any power-up state the program counter reaches state 2 within 16 clock cycles and the swallow counter reaches 0 within 3, so the first divider cycle after start-up has an arbitrary length and the following ones are correct.

## Timing

The delays come from `sweeps/counters_delay.sp` (kit cells at each corner, fanout of two unless noted). The clock period is 1408 ps at the fastest case, a 2.84 GHz input divided by 4.

| Path at ss | Delay (ps) |
|---|---|
| clkbuf_2 into twelve clock pins | 160 |
| sdfxbp_1 clock to Q | 374 |
| nor3_1, worst edge | 189 |
| xor2_1, worst edge | 153 |
| nor4b_1, worst edge | 271 |
| scan flop setup, D and SCE | 100 to 125 |
| longest counter path (q0, nor3, xor2, setup) | about 820 |
| ck to mc, measured | 478 |
| ck to div, measured | 420 |

With a clock source (`sweeps/counters_clock.sp`, a pulse through a kit inverter) the counters alone count correctly at every clock frequency tried (610, 710, 1100 and 1300 MHz) at tt and ff, and up to 1.1 GHz at ss (they fail at 1.3 GHz). That is an input of 4.4 GHz at ss.

| Corner | Power at 610 MHz (mW) | Power at 710 MHz (mW) | ck to mc (ps) | ck to div (ps) |
|---|---|---|---|---|
| tt | 0.27 | 0.31 | 346 | 306 |
| ss | 0.24 | 0.28 | 478 | 420 |
| ff | 0.30 | 0.36 | 280 | 244 |

## Divider testbench

`benches/divider.sp` runs the real chain: a differential sine at the oscillator frequency (0.3 V peak per side around 0.6 V, under the tank's least swing, 50 ohm per side) into lo_buffer, its ck into the prescaler, and the prescaler output into the counters. lop and lon carry 150 fF of MIM each, and div drives a kit inv_2 plus 5 fF of wire in place of the DTC input. Two kit flip-flops clocked on the falling edge of div step p and s through kit buffers. They change about 4 ns after div rises, which is about 8 ns ahead of the next div edge at 2440 MHz.

The first run is channel 2440 at 2440 MHz (ratios 30 and 31 alternating). For every div edge the bench compares the input periods since the previous edge with 4p + s read from the buffered inputs. The latency is taken from the rising zero crossing of the source that ends the cycle. It is found by walking back from div to the prescaler output edge, from there to the lo_buffer ck edge, and then to the last source crossing before it. The fmax search runs 30, 31 and 32 in turn at 2840 and 3500 MHz, with one bisection after the first failure. Each run lasts three ratios longer than its edges need, because the counters start from their power-up state and their first edge can come up to 2.5 ratios after ck starts (at ss and 3.5 GHz it came 24 ns after ck started).

```
python3 benches/rundeck.py tt benches/divider.sp build/work/counters/divider_tt 5
```

| Figure | tt | ss | ff |
|---|---|---|---|
| ratio_errors | 0 | 0 | 0 |
| div_latency_ps_30 | 632.5 | 837.2 | 489.2 |
| div_latency_ps_31 | 632.5 | 837.2 | 489.2 |
| div_latency_skew_ps | 0.002 | 0.012 | 0.002 |
| div_latency_spread_ps | 0.002 | 0.012 | 0.002 |
| div_high_ns | 4.06 | 4.05 | 4.07 |
| fmax_mhz | 3500 | 3500 | 3500 |
| power_mw, counters | 0.246 | 0.218 | 0.276 |
| chain_power_mw, with lo_buffer and prescaler | 5.05 | 4.48 | 5.38 |
| CPU time (s) | 441 | 430 | 486 |

The figures are from the deck with its longer runs, on 0c9ac45's circuits. The CPU times are from runs beside seven other simulations on 8 cores.

The latency splits as follows, from a copy of the testbench that writes the edge of every stage (0c9ac45).

| Share of the div latency (ps) | tt | ss | ff |
|---|---|---|---|
| source crossing to lo_buffer ck | 241 | 303 | 188 |
| lo_buffer ck to prescaler output | 94 | 125 | 72 |
| prescaler output to div | 297 | 409 | 229 |
| total | 632 | 837 | 489 |

In runs with the earlier LO buffer, whose prescaler and counter shares were the same, mc settled 434 ps (tt), 604 ps (ss) and 335 ps (ff) after the lo_buffer ck edge that raises the prescaler output. The prescaler samples it three input periods after that edge, which is 1056 ps at 2.84 GHz, so about 450 ps remain at ss. At 4.2 GHz only about 110 ps would remain.

div_latency_spread_ps is the largest minus the smallest latency over every measured edge of both ratios, and div_high_ns is the shortest high time. fmax_mhz is the highest trial frequency that passed, so 3500 means at least 3.5 GHz. A trial at 4.2 GHz, run before the last change to the div gate, passed at tt and ff and failed at ss.

Note that the latency needs 80 time steps per oscillator period. At 40 steps the ff latency wandered by 1.9 ps from edge to edge, which is a numerical effect and larger than the 1 ps we are checking for. At 160 steps it settled 0.5 ps below the 80-step value.
