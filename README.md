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

The loop figures come from the loop bench (`make loop CORNER=...`, signoff bench `loop`), on schematics with junction areas and estimated wire loads; nothing is extracted yet and the phase-domain model is not written. The settling run uses the behavioural oscillator and dividers fitted to that corner's vco bench, with the DTC, PFD, pump, filter and bias on transistors. The transistor run has every analog block on transistors and the logic in d_cosim, and starts in lock from the vco bench and the LDO's loaded operating point. The two runs go side by side.

Figures from the clean-clone CI run of commit ffefc00 here (8 cores, the three corners at once; `signoff run` judged lock_tt_settled, lock_tt_count, lock_tt_sign, lock_settled, lock_count, lock_sign and power passed, 7 of 32 rows, and its last line was SIGNOFF OPEN, every failure being on the pending list). All are schematic figures.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| settle_khz, settling run (kHz) | 0.040 | 6.221 | 0.112 | at most 20 |
| count_errors, transistor run | 0 | 0 | 0 | 0 |
| sign_errors, transistor run | 0 | 0 | 0 | 0 |
| phase error, cycles 0 to 3 (ps) | -1.11, -0.07, 0.37, 0.06 | 0.01, 0.87, -1.28, 0.98 | -3.62, -3.58, -4.83, -8.76 | |
| phase error, cycles 4 to 9, reference 100 ps late (ps) | -99.39, -95.15, -86.80, -76.83, -65.14, -53.62 | -100.96, -95.00, -90.51, -79.28, -71.34, -57.93 | -110.09, -108.46, -100.38, -92.39, -81.18, -72.73 | |
| start offset over cycles 0 to 3 (kHz) | -76.8 | -15.0 | +325.7 | at most 100 (planned row, not written) |
| vreg in cycle 0 (V), drift to the last cycle (mV) | 1.19634, -1.08 | 1.17242, -0.14 | 1.21991, -1.78 | |
| residual after cancellation at the largest residue (ps) | -17.37 | -19.51 | -16.72 | |
| power_mw, transistor run | 11.682 | 10.042 | 13.288 | at most 28 at tt |
| CPU: block benches and LDO / settling run / transistor run (s) | 222 / 1040 / 1239 | 201 / 1073 / 1323 | 218 / 1074 / 1496 | |
| CPU total (s), wall time (s) | 2501, 1383 | 2598, 1456 | 2788, 1641 | 20 CPU-minutes a corner (plan, not met) |

The whole CI run took 28 minutes of wall time and 132 CPU-minutes on 8 cores; signoff's spec check took 1641 s. The CPU figures are taken with six simulations sharing the machine; in a loop bench run at ff on commit ffefc00's code, with only its own settling run beside it, the ff transistor run took 1095 s.

### Steps per oscillator cycle

The transistor run takes 100 steps an oscillator cycle, chosen from one comparison at tt of 100 against 200 steps on the code of commit 4c89613 (before the shunt and first-pass changes): the 100-step figures from that commit's clean-clone CI run, the 200-step figures from one run of the transistor run alone. The error after the step less the mean error of the four cycles before it agrees within 0.4 ps in every cycle, and counts and signs are the same, so 200 steps buy nothing for their extra time steps. The two CPU figures are not comparable: the 100-step run shared the machine with the other corners' runs.

| Figure (tt) | 100 steps | 200 steps |
|---|---|---|
| error, cycles 0 to 3 (ps) | -1.90, -1.47, -1.22, -1.86 | 1.70, 2.95, 3.59, 3.12 |
| error less its pre-step mean, cycles 4 to 9 (ps) | -99.96, -96.07, -87.99, -78.41, -67.03, -55.94 | -99.56, -95.82, -87.95, -78.47, -67.21, -56.10 |
| count_errors, sign_errors | 0, 0 | 0, 0 |
| residual after cancellation (ps) | -17.33 | -17.12 |
| transistor run CPU (s) | 1869, beside the other two corners | 1646, alone on the machine |

The run also sets chgtol to 1e-13 C, from one comparison at ff on commit ffefc00's code with the same first pass (a loop bench run with 1e-13, the transistor run alone with the default): the time step stays near its maximum, 39,700 time points against 60,700, the same counts and signs, but a simulated oscillator about 0.01 % slower, which moved the start offset from +552 to +327 kHz and the step response, less its pre-step mean, by 3.7 ps in the first cycle after the step and 8.2 ps in the sixth (details in `doc/loop_bench.md`).

### Blocks

Block figures come from each block's own testbench on the schematic (junction areas, estimated wire loads), run by `python3 benches/rundeck.py CORNER benches/BENCH.sp RUNDIR` at the three corners of the specification table. None of these benches is a signoff bench yet; the vco and dtc benches also run inside the loop bench. The vco figures are from the bench as it now stands, with vtune driven through R3 as the loop drives it (one run at each corner); the other rows are from the first cut's runs.

| Block | Figure | tt | ss | ff | Budget |
|---|---|---|---|---|---|
| vco (vco bench, vtune through R3) | band low / high (MHz) | 2252 / 2705 | 2213 / 2689 | 2280 / 2711 | 2400 / 2483.5 covered |
| | smallest band overlap (MHz) | 33.4 | 22.6 | 45.4 | at least 1 |
| | gain in bands that reach a channel (MHz/V) | 72.4 to 80.9 | 62.7 to 68.0 | 78.7 to 87.6 | 68 to 92 |
| | vtune load in the lock band (fF) | 605 | 525 | 689 | 500 to 900 |
| | current from vreg (mA) | 3.03 | 2.57 | 3.48 | at most 3.5 |
| | static pushing in the lock band (MHz/V) | -425 | -369 | -487 | |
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
