# Prescaler

The prescaler is a dual-modulus 4/5 divider built from three true single-phase clock (TSPC) flip-flops, all clocked by ck from the LO buffer. Each flop has nine transistors in three stages: a pfet-clocked input stage that follows its input while ck is low, a precharged evaluate stage, and a clocked output stage. A flop inverts, so after a rising edge of ck its output is the complement of its input just before the edge. We merge the modulus logic into the input stage of flop 1, so there is no gate between flops and the only static gate in the loop is one inverter.

The state is (x1, x2, x3), and each rising ck edge applies the following.

| Flop | Next state | Stored node |
|---|---|---|
| 1 | x1 = not (x2 or (x3 and mc)) | x1 |
| 2 | x2 = x1 | y2 = not x2, restored to x2 by the loop inverter |
| 3 | x3 = x2 | x3 |

With mc low, x1 and x2 form a Johnson counter (100, 110, 011, 001, then 100 again), which divides by 4. With mc high, state 001 goes to 000 before 100, which adds one ck period and divides by 5. Every unused state joins the cycle within two edges, so no reset is needed.

out is a copy of x2 driven from y2 by its own inverter, to keep the counters' clock load off the loop. It is high for two ck periods in either mode (50 % duty cycle when dividing by 4, 40 % when dividing by 5) and rises at a fixed delay after a rising edge of ck.

## mc timing

mc is used only at the ck edge that leaves state 001, which is the third edge after the one that makes out rise. A flip-flop clocked by out therefore has three ck periods, less the prescaler's clock-to-out delay, to settle mc (about 0.9 ns at 2.84 GHz). mc must then stay put until x3 has fallen after that edge. The counters meet this because their flop switches shortly after out rises, and the testbench checks it with mc toggled on every out cycle.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.8 V |
| vss | supply | ground |
| ck | input | rail-to-rail clock from the LO buffer ck output |
| mc | input | modulus control, high divides by 5 and low by 4 |
| out | output | divided clock for the counters (about 10 fF) |

## Sizing

Widths come from a delay table of one flop at ss, 85 °C and 1.71 V, with one input stage and one inverter as load (sweeps/rfdiv_tspc.sp). The evaluate stack sets the clock-to-q delay and the output-stage nfets set the glitch on a high output that stays high, which appears because the output stage pulls down briefly before the evaluate node has discharged.

| Evaluate stack (µm) | Output nfets (µm) | q rise (ps) | q fall (ps) | Glitch (V) |
|---|---|---|---|---|
| 1 | 1 | 99 | 55 | 0.40 |
| 2 | 0.5 | 75 | 103 | 0.12 |
| 2 | 1 | 82 | 57 | 0.26 |
| 2 | 2 | 94 | 37 | 0.60 |
| 3 | 1 | 77 | 59 | 0.23 |

We use 2 µm for the evaluate stacks and 1 µm for the output nfets, because a wider evaluate stack buys only a few picoseconds and wider output nfets deepen the glitch that reaches the next input stage. The input stage of flop 1 has three pfets in series (x2, then x3 in parallel with mc, then ck). At 2 µm they could not charge a1 within the low half of ck above 3.3 GHz at ss, so they are 4 µm. The other input stages use 2 µm pfets and 1 µm nfets.

## Results

The testbench (shared with the LO buffer) runs the LO buffer from a sine of 0.3 V a side, under the tank's least swing, and feeds its ck output to the prescaler. mc comes from a kit flip-flop clocked by out, held low, held high or toggled. A ratio passes when 20 consecutive out periods from the eighth out edge on each equal the expected number of input periods within a quarter period (the buffer's coupled stages and the flops' power-up state take the first edges), and in toggle mode when every pair of periods adds up to nine. fmax_mhz is the highest frequency at which all three modes pass, found by stepping up from 2.84 GHz in 0.4 GHz steps up to 5.6 GHz and bisecting twice.

| Figure | tt | ss | ff |
|---|---|---|---|
| Divides by 4, 5 and alternately at 2.44 GHz | yes | yes | yes |
| fmax (MHz) | 4800 | 3500 | at least 5600 |
| Power at 2.44 GHz (mW) | 0.27 | 0.25 | 0.28 |

The figures are from the deck that counts from the eighth out edge, on 0c9ac45's circuits. The specification asks for correct division 5 % above the highest oscillator frequency (2.84 GHz at tt). At ff the search stops at its top step. The crossings give 3500 MHz for ss at -40 °C and 1.71 V, and 4900 MHz for ff at 85 °C and 1.71 V (the same deck with a crossing header), so the slow process is the worst case at either temperature. It still covers any oscillator band up to 3.3 GHz.

## Simulation

```
python3 benches/rundeck.py tt benches/prescaler.sp build/work/rfdiv/tt 4
taskset -c 4 ngspice -b sweeps/rfdiv_tspc.sp
```

The first command prints div4_ok, div5_ok, toggle_ok, prescaler_mw and fmax_mhz (about 2.5 minutes a corner). The second writes the delay table to build/tables/rfdiv_tspc.txt. The crossings were run with the same deck and a header from kit_header in benches/rundeck.py, with the temperature and supply changed.
