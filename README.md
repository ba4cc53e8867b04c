# lune-synth

lune-synth is the local-oscillator synthesizer for a 2.4 GHz low-power sensor-node transceiver on SKY130. It is a fractional-N charge-pump PLL: an 80 MHz reference and divide ratios of 30 to 32 reach every channel of the 1 MHz raster from 2400 to 2483 MHz. A modulus-80 first-order accumulator dithers the ratio between N and N + 1, and a switched-capacitor digital-to-time converter (DTC) delays each divider edge by the accumulator's residue, so the phase detector sees almost none of the quantisation error. The supply is 1.8 V ±5 % from -40 to 85 °C.

```
 vbg 0.6 V ─► ldo ──vreg 1.2 V──► vco ◄══ coil (pi model, Q 10)
                                   │ outp/outn
                                   ▼
 ref 80 MHz ─► ref buffer ─┐   lo_buffer ──► lop, lon (150 fF each)
               │           │       │
               │           ▼       ▼
               │   pfd ◄── dtc ◄── counters (p, s) ◄── prescaler 4/5
               │  up/dn    ▲code     ▲ p, s         mc
               │  sign     │         │
               │   pump ──► loop_filter ──► vtune ──► vco
               │    ▲ icp, bleed code
               │   bias (constant-gm core, vbg/R branch)
               └─► logic at 80 MHz: sequencer, accumulator, registers
```

Every block is a hand-written SPICE subcircuit in `circuits/` on the kit's devices, with the reason for each size beside the device. `circuits/synth_top.sp` wires them. The logic is synthesisable SystemVerilog in `rtl/`, co-simulated with the analog blocks through ngspice's d_cosim. Block notes are in `doc/blocks/`, the review of the plan is in `doc/design_review.rst`, and the design failures met so far are in `doc/failures.md`.

## Results

### Loop

The loop figures come from the loop bench (`make loop CORNER=...`, signoff bench `loop`), on schematics with junction areas and estimated wire loads; nothing is extracted yet and the phase-domain model is not written. The settling run uses the behavioural oscillator and dividers fitted to that corner's vco bench, with the DTC, PFD, pump, filter and bias on transistors. The transistor run has every analog block on transistors and the logic in d_cosim.

All loop figures below come from one CI run (`bash .ci/run` in a fresh clone of commit cdd00ad, whose signoff report is build/signoff/synth/report.json), on schematics.

| Row | Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|---|
| lock_tt_settled, lock_settled | settle_khz | 0.041 | not judged (bench stopped) | not judged (bench stopped) | at most 20 | settling run |
| | settle_khz printed before the stop | 0.041 | 0.371 | 0.089 | | settling run |
| lock_tt_count, lock_count | count_errors | 0 | not judged | not judged | 0 | transistor run |
| lock_tt_sign, lock_sign | sign_errors | 1 (cycle 1, see pending) | not judged | not judged | 0 | transistor run |
| power | power_mw | 14.80 | | | at most 28 | transistor run |
| | residual at residue 40 (ps) | -41.1 | | | | transistor run |
| | CPU: blocks, settling, transistor (s) | about 300, 1050, 1836 | | | | loop bench |

At ss and ff the loop bench stops on its held-band check (see the failure log), so signoff takes no figure from those corners. In the tt transistor run the error of each cycle, after the 100 ps step, goes -0.1, -69.2, -193.1, -193.6, -181.8, -165.4, -147.5, -130.2, -114.0, -99.8, -86.9, -76.1 ps: the loop pulls the step back with the right sign in every cycle after the first.


### Blocks

Block figures come from each block's own testbench on the schematic (junction areas, estimated wire loads), run by `python3 model/rundeck.py CORNER benches/BENCH.sp RUNDIR` at the three corners of the specification table. None of these benches is a signoff bench yet, except as part of the loop bench.

| Block | Figure | tt | ss | ff | Budget |
|---|---|---|---|---|---|
| vco (vco bench) | band low / high (MHz) | 2248 / 2703 | 2210 / 2688 | 2278 / 2709 | 2400 / 2483.5 covered |
| | smallest band overlap (MHz) | 35.4 | 24.5 | 47.3 | at least 1 |
| | gain in bands that reach a channel (MHz/V) | 79.8 to 88.5 | 71.1 to 77.6 | 78.8 to 90.3 | 68 to 92 |
| | vtune load in the lock band (fF) | 637 | 560 | 712 | 500 to 900 |
| | current from vreg (mA) | 3.02 | 2.57 | 3.46 | at most 3.5 |
| ldo (ldo bench) | vreg at 4 mA (V) | 1.196 | 1.171 | 1.221 | 1.2 |
| | dropout at 4 mA (mV) | 278 | 273 | 284 | at most 400 |
| | rejection at 10 MHz (dB) | 28.5 | 29.2 | 27.1 | at least 20 |
| | phase margin, worst load (deg) | 54.7 | 59.8 | 47.9 | at least 45 |
| bias (bias bench) | icp, idtc (uA) | 20.01 | 17.24 | 23.79 | 20 at tt |
| | Icp R2 / vbg | 0.4668 | 0.4662 | 0.4674 | constant |
| | power (uW) | 197 | 170 | 231 | at most 300 |
| lo_buffer, prescaler (prescaler bench) | LO duty (%) | 50.6 | 51.1 | 49.6 | 45 to 55 |
| | LO buffer power at 2.44 GHz (mW) | 4.76 | 4.40 | 4.93 | at most 5 |
| | prescaler fmax (MHz) | 4800 | 3700 | over 5600 | 2840 |
| counters (divider bench, whole chain) | ratio errors | 0 | 0 | 0 | 0 |
| | latency skew, ratio 30 against 31 (ps) | 0.002 | 0.002 | 0.002 | at most 1 |
| | counters power (mW) | 0.244 | 0.220 | 0.275 | at most 0.8 |
| dtc (dtc bench) | range, code 0 to 1023 (ps) | 764.4 | 1078.7 | 525.9 | at least 500 |
| | bow (ps) | 1.30 | 1.21 | 0.92 | at most 1.5 |
| | power (uW) | 428 | 349 | 534 | at most 500 |
| pfd, pump (pump bench) | up / down at out 0.9 V (uA) | 259.6 / 259.6 | 258.6 / 258.6 | 260.1 / 260.2 | 260 |
| | worst up/down mismatch, 0.4 V to vdd - 0.4 V (%) | 0.16 | 0.12 | 0.23 | at most 1 |
| | reset pulse (ps) | 219 | 292 | 182 | 150 to 250 |
| | arbiter offset (ps) | -0.04 | +0.04 | -0.04 | |
| | pump power (mW) | 0.587 | 0.553 | 0.621 | at most 0.6 |


## Running it

Two commands on a fresh machine, from the repository root. The first runs the main job, the loop bench at one corner, and prints the phase error of every reference cycle. The second runs the tests and the whole sign-off.

```
make loop CORNER=tt
make test
```

The project needs `signoff`, the group's sign-off tool, on the PATH, with ngspice 45, Verilator, Icarus Verilog and the SKY130 kit under `$PDK_ROOT`. `make test` runs pytest and then `signoff run signoff/synth.toml` whole. Only a last line of `SIGNOFF PASS` from that run is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list `signoff/pending`, which CI prints before the run.

`make loop-full CORNER=tt` locks the whole transistor loop from a 100 ps phase error. It is outside CI because of its run time, which is recorded in `doc/loop_full.md`.
