# lune-synth

lune-synth is the local-oscillator synthesizer for a 2.4 GHz low-power sensor-node transceiver on SKY130. It is a fractional-N charge-pump PLL: an 80 MHz reference and divide ratios of 30 to 32 reach every channel of the 1 MHz raster from 2400 to 2483 MHz. A modulus-80 first-order accumulator dithers the ratio between N and N + 1, and a switched-capacitor digital-to-time converter (DTC) delays each divider edge by the accumulator's residue, so the phase detector sees almost none of the quantisation error. An LMS loop in the logic trims the DTC gain, and an offset loop trims the pump's bleed. The supply is 1.8 V ±5 % from -40 to 85 °C.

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
               │    ▲ icp, bleed code          └──► vtune_window ─► low, high
               │   bias (constant-gm core, vbg/R branch)
               └─► logic at 80 MHz: sequencer, band search, accumulator, LMS, offset loop, lock detect, registers
```

Every block is a hand-written SPICE subcircuit in `circuits/` on the kit's devices, with the reason for each size beside the device. `circuits/synth_top.sp` wires them. The logic is synthesisable SystemVerilog in `rtl/`, co-simulated with the analog blocks through ngspice's d_cosim. `model/` is the phase-domain model in Python. The benches and their scripts are in `benches/`. Block notes are in `doc/blocks/`, the model in `doc/model.md`, the benches in `doc/loop_bench.md` and `doc/logic_bench.md`, the review of the plan in `doc/design_review.rst`, and the design failures met so far in `doc/failures.md`.

## Results

Every figure below comes from the clean-clone CI run of commit ec4ca0f here (8 cores; `.ci/run` took 47.5 minutes of wall time and 265 CPU-minutes, of which signoff's spec check took 2523 s and its planted faults 237 s). The CI run of deb338b, whose only differences were a settling run of 224 cycles and the CPU report, gave the same figures except settle_khz (0.888, 1.955 and 0.163 kHz) in 50.0 minutes and 286 CPU-minutes. Its last line was SIGNOFF OPEN: 25 of 33 specification rows passed, both planted faults were caught, and every failure is on the pending list. The run time is over the plan's 35 minutes and 200 CPU-minutes (pending list, run_time). The loop, pump, dtc and blocks decks run on schematics with junction areas and estimated wire loads; nothing is extracted yet. Rows marked model come from the phase-domain model fitted to that corner's block decks in the same bench.

| Row | Figure | tt | ss | ff | Limit | Verdict |
|---|---|---|---|---|---|---|
| band_low | blocks.band_low_mhz (MHz) | 2254.91 | 2227.82 | 2270.87 | at most 2400 | pass |
| band_high | blocks.band_high_mhz (MHz) | 2732.9 | 2740.08 | 2714.12 | at least 2483.5 | pass |
| band_overlap | blocks.band_overlap_mhz (MHz) | 44.91 | 35.24 | 55.48 | at least 1 | pass |
| divider_margin | blocks.divider_margin_pct (%) | 28.07 | 27.73 | 28.96 | at least 5 | pass |
| bandwidth_low | blocks.bw_min_mhz (MHz) | 1.219 | 1.069 | 1.271 | at least 1.0 | pass |
| bandwidth_high | blocks.bw_max_mhz (MHz) | 1.597 | 1.624 | 1.572 | at most 2.0 | pass |
| phase_margin | blocks.pm_min_deg (deg) | 57.88 | 59.089 | 54.91 | at least 50 | pass |
| random_jitter | blocks.rj_ps (ps) |  |  |  | at most 2.5 | fail |
| cold_start | blocks.cold_start_us (us) | 29.062 | 29.837 | 28.775 | at most 40 | pass |
| supply_spur | blocks.supply_spur_dbc (dBc) | -48.457 | -46.471 | -47.76 | at most -40 | pass |
| reference_spur | pump.ref_spur_dbc (dBc) | -81.45 | -75.9 | -73.19 | at most -42 | pass |
| reference_spur_mismatch | pump.ref_spur_dbc (dBc) |  |  |  (8 samples, -79.82 to -67.53) | at most -42 | pass |
| dtc_range | dtc.range_ps (ps) | 768.472 | 1087.56 | 527.186 | at least 500 | pass |
| fractional_spur | dtc.frac_spur_dbc (dBc) | -47.663 | -47.345 | -46.278 | at most -40 | pass |
| fractional_spur_mismatch | dtc.frac_spur_dbc (dBc) |  |  |  (5 samples, -47.877 to -46.877) | at most -40 | pass |
| lock_tt_settled | loop.settle_khz (kHz) | 3.093 |  |  | at most 20 | pass |
| lock_tt_count | loop.count_errors () | 0.0 |  |  | at most 0 | pass |
| lock_tt_sign | loop.sign_errors () | 0.0 |  |  | at most 0 | pass |
| lock_settled | loop.settle_khz (kHz) | 3.093 | 6.593 | 0.052 | at most 20 | pass |
| lock_count | loop.count_errors () | 0.0 | 0.0 | 0.0 | at most 0 | pass |
| lock_sign | loop.sign_errors () | 0.0 | 0.0 | 0.0 | at most 0 | pass |
| model_agreement | loop.model_error_pct (%) | 10.07 | 9.37 | 14.59 | at most 20 | pass |
| power | loop.power_mw (mW) | 11.594 |  |  | at most 28 | pass |
| logic_cases | logic.cases () | 27.0 |  |  | at least 6 | pass |
| logic_failures | logic.failures () | 0.0 |  |  | at most 0 | pass |
| logic_reset | logic.unknown_outputs () | 0.0 |  |  | at most 0 | pass |
| flow_drc | flow.route_violations () |  |  |  | at most 0 | fail |
| flow_setup_slow | flow.setup_slack_slow_ns (ns) |  |  |  | at least 0 | fail |
| flow_hold_slow | flow.hold_slack_slow_ns (ns) |  |  |  | at least 0 | fail |
| flow_setup_fast | flow.setup_slack_fast_ns (ns) |  |  |  | at least 0 | fail |
| flow_hold_fast | flow.hold_slack_fast_ns (ns) |  |  |  | at least 0 | fail |
| logic_power | flow.power_mw (mW) |  |  |  | at most 2 | fail |
| start_offset | loop.start_offset_khz (kHz) | 61.6 | 204.5 | 102.7 | at most 100 | fail |

bandwidth_low, bandwidth_high, phase_margin, cold_start and fractional_spur are model figures; the other blocks, pump and dtc rows are schematic figures, and the loop rows come from the settling run, the transistor run and the model's comparison. random_jitter and the flow rows are not measured yet (pending list). start_offset, a row of the project's own configuration, holds at tt and misses at ss and ff. The planted faults: the logic's synchroniser on the rising edge raised logic_failures to 2, and R2 drawn at twice its length raised bw_max_mhz to 2.450 to 2.458 MHz.

### Loop

The settling run uses the behavioural oscillator and dividers fitted to that corner's vco bench, with the DTC, PFD, pump, filter and bias on transistors. The transistor run has every analog block on transistors and the logic in d_cosim in warm start, driving every control itself, and starts in lock from the vco bench and the LDO's loaded operating point. During its start-up the filter and the LDO's gate are held, and the filter is moved by the frequency error that the oscillator shows there (`doc/loop_bench.md`). The two runs go side by side.

| Figure | tt | ss | ff |
|---|---|---|---|
| lock band, lock voltage (V), gain (MHz/V) | 8, 0.7401, 76.4 | 8, 0.8793, 72.1 | 8, 0.7671, 79.7 |
| start-up error at the lock voltage (kHz), filter moved to (V) | -357.8, 0.74477 | +247.3, 0.87584 | -1059.7, 0.78039 |
| phase error, cycles 0 to 3 (ps) | -2.15, -2.44, -1.57, -3.50 | 0.22, -0.27, -1.64, -2.81 | -4.46, -4.98, -3.57, -6.69 |
| phase error, cycles 4 to 9, reference 100 ps late (ps) | -102.87, -101.97, -96.10, -91.30, -83.24, -77.04 | -104.54, -103.34, -100.43, -95.49, -90.27, -83.96 | -105.83, -105.64, -98.89, -94.52, -85.19, -79.26 |
| start offset over cycles 0 to 3 (kHz) | +61.6 | +204.5 | +102.7 |
| vreg in cycle 0 (V), drift to the last cycle (mV) | 1.19649, -0.84 | 1.17227, -0.58 | 1.22069, -1.22 |
| residual after cancellation at the largest residue (ps) | -14.92 | -16.09 | -14.47 |
| model_error_pct | 10.07 | 9.37 | 14.59 |
| CPU: block decks and LDO / settling run / transistor run (s) | 315 / 1153 / 1548 | 279 / 1090 / 1377 | 292 / 1149 / 1597 |
| CPU total (s), wall time (s) | 3016, 1769 | 2746, 1567 | 3039, 1799 |

The start-up read leaves the oscillator within 35 kHz of the channel at 24 ns at ss, but its frequency then rises by 30 to 60 kHz a cycle. Part of that is vreg, which falls by 0.1 to 0.3 mV a cycle after its release, and part comes before the release, while vreg is still held. In a run of the oscillator alone at ss its frequency wandered by 0.13 MHz over 600 ns, which explains part of that rise but not all of it (failure log).

### Steps per oscillator cycle

The transistor run takes 100 steps an oscillator cycle, chosen from one comparison at tt of 100 against 200 steps on the code of commit 4c89613 (before the shunt and first-pass changes): the 100-step figures from that commit's clean-clone CI run, the 200-step figures from one run of the transistor run alone. The error after the step less the mean error of the four cycles before it agrees within 0.4 ps in every cycle, and counts and signs are the same, so 200 steps buy nothing for their extra time steps. The two CPU figures are not comparable: the 100-step run shared the machine with the other corners' runs.

| Figure (tt) | 100 steps | 200 steps |
|---|---|---|
| error, cycles 0 to 3 (ps) | -1.90, -1.47, -1.22, -1.86 | 1.70, 2.95, 3.59, 3.12 |
| error less its pre-step mean, cycles 4 to 9 (ps) | -99.96, -96.07, -87.99, -78.41, -67.03, -55.94 | -99.56, -95.82, -87.95, -78.47, -67.21, -56.10 |
| count_errors, sign_errors | 0, 0 | 0, 0 |
| residual after cancellation, the earlier fit through the step (ps) | -17.33 | -17.12 |
| transistor run CPU (s) | 1869, beside the other two corners | 1646, alone on the machine |

The run also sets chgtol to 1e-13 C, from one comparison at ff on commit ffefc00's code with the same first pass (a loop bench run with 1e-13, the transistor run alone with the default): the time step stays near its maximum, 39,700 time points against 60,700, the same counts and signs, but a simulated oscillator about 0.01 % slower, which moved the start offset from +552 to +327 kHz and the step response, less its pre-step mean, by 3.7 ps in the first cycle after the step and 8.2 ps in the sixth (details in `doc/loop_bench.md`).

### Blocks

Each block's own figures, with the run that made them, are in its note in `doc/blocks/`. The blocks and dtc benches of the CI run above also printed these (tt, ss, ff):

| Figure | tt | ss | ff |
|---|---|---|---|
| static pushing in the lock band (MHz/V) | -367.1 | -291.6 | -451.1 |
| oscillator current from vreg, worst band (mA) | 2.99 | 2.50 | 3.45 |
| LDO dropout at 4 mA (V), stack margin (V) | 0.278, 0.098 | 0.273, 0.103 | 0.284, 0.092 |
| LDO ripple gain at 10 MHz | 0.0158 | 0.0150 | 0.0183 |
| LDO output noise, worst 1 to 10 MHz (nV/rtHz) | 16.9 | 13.9 | 21.1 |
| LDO start-up to 1 % (us) | 3.51 | 5.03 | 2.20 |
| vtune_window thresholds, low rising / high falling (V) | 0.397 / 1.397 | 0.377 / 1.328 | 0.417 / 1.467 |
| vtune_window current (uA) | 5.62 | 4.79 | 6.79 |
| divider's highest passing trial (MHz) | 3500 | 3500 | 3500 |
| supply spur deviation (kHz) | 75.5 | 94.9 | 81.9 |
| CPU of the blocks bench (s) | 473 | 447 | 506 |
| CPU of the dtc bench (s) | 440 | 402 | 436 (tt samples 434 to 462) |

## Running it

Two commands on a fresh machine, from the repository root. The first runs the main job, the loop bench at one corner, and prints the phase error of every reference cycle. The second runs the tests and the whole sign-off.

```
make loop CORNER=tt
make test
```

`make loop` prints each stage (the block decks, the LDO start, the settling run and the transistor run) as it starts and as it ends, with its CPU time. `python3 -m benches.loop --step-direction early` runs the step the other way, and `--transistor-only` skips the settling run while the transistor run is developed. `make blocks CORNER=ss` (also `make model`) runs the block decks at one corner and prints the model's band, loop and cold-start rows, and `make logic` runs the logic bench. The project needs `signoff`, the group's sign-off tool, on the PATH, with ngspice 45, Verilator, Icarus Verilog and the SKY130 kit under `$PDK_ROOT`. `make test` runs pytest and then `signoff run signoff/synth.toml` whole. Only a last line of `SIGNOFF PASS` from that run is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list `signoff/pending`, which CI prints before the run.

`make loop-full CORNER=tt` locks the whole transistor loop from a 100 ps phase error. It is outside CI because of its run time, which is recorded in `doc/loop_full.md`.
