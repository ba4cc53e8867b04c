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

The project needs `signoff`, the group's sign-off tool, on the PATH. `make test` runs pytest, the DTC layout's implant enclosure rules (`make dtc-implant`, which neither the kit's KLayout deck nor signoff checks) and then `signoff run signoff/synth.toml` whole, and only a last line of `SIGNOFF PASS` from that run is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list `signoff/pending`, which CI prints before the run. After `make test`, `make datasheet` writes `doc/datasheet.md` from that run's table: the pins, the registers, the programming of each channel, every row at tt, ss and ff with its source and run, and plots of the tuning curves, the lock transient, phase noise by source and the DTC's layout.

## Results

The table comes from the clean-clone CI run of b088209 here (`bash .ci/run` in a fresh clone with an empty HOME, on 8 cores with nothing else running), and is the datasheet's, written by `make datasheet` from that run. The run did not pass. The synthesizer's configuration ended SIGNOFF FAIL (37 of 48 specification items, all three of its planted faults caught), because the loop bench stopped at tt and ss on its own check that the reference edges lie within 5 ps of their schedule: on the drawn DTC's extracted netlist they came 4.95 to 5.02 ps early at tt (pending list, transistor_run_placement), so the loop rows have no value at those corners. The DTC's own configuration (kind analog) ended SIGNOFF PASS: zero DRC markers, LVS matched, extraction, its span row and its layout fault caught. The settle, dtc, blocks and loop benches simulate the drawn DTC's extracted netlist, and every other block its schematic with junction areas and estimated wire loads; signoff's table labels the dtc bench's rows "schematic" because the bench's other blocks are schematics, while the run's notes list the DTC among the extracted cells. Rows marked model come from the phase-domain model fitted to that corner's block decks in the same bench. `make datasheet` did not run in that CI run, because `make test` ended in failure first; it was run afterwards in the same clone.

| Row | Figure | tt | ss | ff | Limit | Verdict | Source | Run |
|---|---|---|---|---|---|---|---|---|
| lock_tt_settled | settle.settle_khz (kHz) | 0.051 |  |  | at most 20 | met on the schematic | schematic | synth at b088209 |
| lock_tt_count | loop.count_errors |  |  |  | at most 0 | not measured |  | synth at b088209 |
| lock_tt_sign | loop.sign_errors |  |  |  | at most 0 | not measured |  | synth at b088209 |
| lock_settled | settle.settle_khz (kHz) | 0.051 | 2.47 | 0.252 | at most 20 | met on the schematic | schematic | synth at b088209 |
| lock_count | loop.count_errors |  |  |  | at most 0 | not measured |  | synth at b088209 |
| lock_sign | loop.sign_errors |  |  |  | at most 0 | not measured |  | synth at b088209 |
| model_agreement | loop.model_error_pct (%) |  |  |  | at most 20 | not measured |  | synth at b088209 |
| power | loop.power_mw (mW) |  |  |  | at most 28 | not measured |  | synth at b088209 |
| logic_cases | logic.cases | 38 |  |  | at least 6 | met | configured | synth at b088209 |
| logic_failures | logic.failures | 0 |  |  | at most 0 | met | configured | synth at b088209 |
| logic_reset | logic.unknown_outputs | 0 |  |  | at most 0 | met | configured | synth at b088209 |
| flow_drc | flow.route_violations | 0 |  |  | at most 0 | met | configured | synth at b088209 |
| flow_setup_slow | flow.setup_slack_slow_ns (ns) | 0.2949 |  |  | at least 0 | met | configured | synth at b088209 |
| flow_hold_slow | flow.hold_slack_slow_ns (ns) | 0.434 |  |  | at least 0 | met | configured | synth at b088209 |
| flow_setup_fast | flow.setup_slack_fast_ns (ns) | 3.381 |  |  | at least 0 | met | configured | synth at b088209 |
| flow_hold_fast | flow.hold_slack_fast_ns (ns) | 0.0705 |  |  | at least 0 | met | configured | synth at b088209 |
| logic_power | flow.power_mw (mW) | 1.8488 |  |  | at most 2 | met | configured | synth at b088209 |
| dtc_range | dtc.range_ps (ps) | 808.61 | 1176.5 | 511.49 | at least 500 | met on the schematic | schematic | synth at b088209 |
| fractional_spur | dtc.frac_spur_dbc (dBc) | -43.622 | -37.803 | -36.724 | at most -40 | missed on the schematic | model | synth at b088209 |
| reference_spur_mismatch | pump.ref_spur_dbc (dBc) | 8 values, -81.66 to -63.95 |  |  | at most -42 | met on the schematic | schematic | synth at b088209 |
| band_low | blocks.band_low_mhz (MHz) | 2240.5 | 2171.8 | 2310.8 | at most 2400 | met on the schematic | schematic | synth at b088209 |
| band_high | blocks.band_high_mhz (MHz) | 2717.2 | 2657.4 | 2778.5 | at least 2483.5 | met on the schematic | schematic | synth at b088209 |
| band_overlap | blocks.band_overlap_mhz (MHz) | 48.04 | 34.85 | 61.52 | at least 1 | met on the schematic | schematic | synth at b088209 |
| divider_margin | blocks.divider_margin_pct (%) | 28.81 | 31.71 | 25.97 | at least 5 | met on the schematic | schematic | synth at b088209 |
| bandwidth_low | blocks.bw_min_mhz (MHz) | 1.279 | 1.12 | 1.308 | at least 1 | met on the schematic | model | synth at b088209 |
| bandwidth_high | blocks.bw_max_mhz (MHz) | 1.588 | 1.519 | 1.716 | at most 2 | met on the schematic | model | synth at b088209 |
| phase_margin | blocks.pm_min_deg (deg) | 57.956 | 59.396 | 55.274 | at least 50 | met on the schematic | model | synth at b088209 |
| random_jitter | blocks.rj_ps (ps) |  | 0.714 |  | at most 2.5 | met on the schematic | model | synth at b088209 |
| random_jitter_stretch | blocks.rj_ps (ps) |  | 0.714 |  | at most 2 | met on the schematic (stretch) | model | synth at b088209 |
| jitter_power_fom | blocks.fom_db (dB) | -235.46 | -233.69 | -237.11 | at most -219 | met on the schematic (stretch) | model | synth at b088209 |
| cold_start | blocks.cold_start_us (us) | 28.9 | 29.437 | 28.487 | at most 40 | met on the schematic | model | synth at b088209 |
| supply_spur | blocks.supply_spur_dbc (dBc) | -58.457 | -53.822 | -59.955 | at most -40 | met on the schematic | schematic | synth at b088209 |
| reference_spur | pump.ref_spur_dbc (dBc) | -82.93 | -74 | -82.93 | at most -42 | met on the schematic | schematic | synth at b088209 |
| pushing_ripple | blocks.pushing_ripple_mhz_per_v (MHz/V) | 0.837 | 0.671 | 1.116 | at most 10 | met on the schematic | schematic | synth at b088209 |
| pushing_noise | blocks.pushing_noise_hz_rthz (Hz/rtHz) | 0.897 | 0.621 | 1.655 | at most 8 | met on the schematic | schematic | synth at b088209 |
| ldo_phase_margin | blocks.phase_margin_deg (deg) | 55.183 | 60.534 | 48.359 | at least 45 | met on the schematic | schematic | synth at b088209 |
| ldo_dropout_hot | ldo.dropout_v (V) | 0.26812 (temp=85 vdd=1.89) | 0.27428 (temp=85 vdd=1.89) | 0.26355 (temp=85 vdd=1.89) | at most 0.35 | met on the schematic | schematic | synth at b088209 |
| dtc_jitter | blocks.rj_dtc_ps (ps) | 0.519 | 0.671 | 0.401 | at most 0.8 | met on the schematic | schematic | synth at b088209 |
| lo_buffer_power | blocks.lo_power_mw (mW) | 4.667 | 4.222 | 4.866 | at most 5 | met on the schematic | schematic | synth at b088209 |
| bandwidth_high_tt | blocks.bw_max_mhz (MHz) | 1.588 |  |  | at most 2 | met on the schematic | model | synth at b088209 |
| pfd_reset_pulse | pump.reset_pulse_ps (ps) | 188.25 | 232.67 | 166 | at least 150, at most 250 | met on the schematic | schematic | synth at b088209 |
| pump_power | pump.pump_power_mw (mW) | 0.52782 | 0.43055 | 0.65947 | at most 0.6 | missed on the schematic | schematic | synth at b088209 |
| dtc_power | dtc.power_uw (uW) | 421.31 | 350.08 | 520.67 | at most 500 | missed on the schematic | schematic | synth at b088209 |
| offset_tone | dtc.offset_tone_dbc (dBc) | -62.091 | -59.778 | -58.963 | at most -50 | met on the schematic | model | synth at b088209 |
| start_offset | loop.start_offset_khz (kHz) |  |  |  | at most 100 | not measured |  | synth at b088209 |
| oscillator_drift | loop.drift_khz_per_us (kHz/us) |  |  |  | at most 20 | not measured |  | synth at b088209 |
| search_hold | search_hold.vtune_move_mv (mV) | 0.0014 | 0.001 | 0.0025 | at most 10 | met on the schematic | schematic | synth at b088209 |
| vco_start_gain | vco_start.start_gain | 2.9236 (temp=-40 vdd=1.71), 2.3661 (temp=85 vdd=1.71) | 2.5967 (temp=-40 vdd=1.71), 2.133 (temp=85 vdd=1.71) | 3.2724 (temp=-40 vdd=1.71), 2.6095 (temp=85 vdd=1.71) | at least 2 | met on the schematic | schematic | synth at b088209 |
| vco_current | vco_start.ivreg_ma (mA) | 2.2758 (temp=-40 vdd=1.71), 2.7973 (temp=85 vdd=1.71) | 2.0109 (temp=-40 vdd=1.71), 2.5354 (temp=85 vdd=1.71) | 2.5545 (temp=-40 vdd=1.71), 3.0894 (temp=85 vdd=1.71) | at most 3.5 | met on the schematic | schematic | synth at b088209 |

At ff the loop bench ran through: counts and signs 0, model_error_pct 2.91 %, start_offset 118.5 kHz against 100 kHz and drift_khz_per_us 471.2 against 20 (pending list). The settling runs read 0.051, 2.47 and 0.252 kHz at tt, ss and ff. pump_power carries three recorded attempts as out of reach, but signoff did not accept its records in that run because they were named as text rather than files; they are now files under `doc/attempts/`.

The latest clean-clone CI run, of 9b45cbe, exited 0 in 43.9 minutes of wall time. The synthesizer's configuration ended SIGNOFF OPEN: 55 of 66 specification items passed, every one that failed is on the pending list, and all three planted faults were caught; the loop bench again stopped at tt and ss on its placement check, and at ff read counts and signs 0, model_error_pct 3.01 %, start_offset 120.5 kHz and drift_khz_per_us 461.6. The DTC's configuration ended SIGNOFF PASS, and `make dtc-implant` found no marker of psd.5a or nsd.5a. The table above was not written again from that run: `make datasheet` matches signoff's table rows to the configuration's rows by their description, which 14 rows share in three groups (the LO chain's six slow-cold rows, its six mismatch rows, and the two mismatch spur rows), so the datasheet it wrote shows one row of each group and lists the other 11 as not in the run, although signoff judged every one (pending list, datasheet_row_names).

### Step in both directions

With the reference 100 ps early instead of late (`--step-direction early`, transistor runs outside CI, late on bda0fd7 and early on 7f196c0, the same loop bench code), counts and signs are 0 and 0 at every corner, and the corrections of a pair agree within 3.1 ps. On the first core they had differed by 11.6 to 16.9 ps, because its frequency rose as vreg sagged after release (loop bench notes, failure log).

| Corner, step | correction over five cycles (ps) | charge in cycle 4 (fC) | model_error_pct |
|---|---|---|---|
| tt late | 32.38 | -24.17 | 4.51 |
| tt early | 35.45 | +25.13 | 2.37 |
| ss late | 33.18 | -19.96 | 3.32 |
| ss early | 33.70 | +20.53 | 4.36 |
| ff late | 37.71 | -29.83 | 2.82 |
| ff early | 38.11 | +28.34 | 1.42 |

### Oscillator

The oscillator is a current-biased core (nfet pair cross-coupled at DC, pfet pair with AC-coupled gates and a replica bias, a pfet tail from its own constant-gm reference) with three AC-coupled varactor groups at 0.5 vreg, vreg and 0.92 vdd (`doc/blocks/vco.md`). It replaced the first core, a voltage-biased complementary pair whose -367 to -451 MHz/V of pushing, missing start at ss, -40 °C, 1.71 V and 4.08 mA at ff, 85 °C, 1.71 V are kept in the failure log. Its transistor runs start in lock once the warm start carries the bleed code that cancels the pump's own charge at zero skew: -3.4, +40.2 and -35.8 kHz from the tank over cycles 0 to 3 at tt, ss and ff in the clean-clone CI run of 4af98a6, with no count or sign error and model_error_pct 4.52, 3.49 and 2.85 %. With the bleed at 16 the same core had read +14.1, +143.1 and -26.0 kHz (transistor runs of 0d1f5af and 6173c2f, outside CI).

### Steps per oscillator cycle

The transistor run takes 100 steps an oscillator cycle, chosen from one comparison at tt of 100 against 200 steps on the code of commit 4c89613 (before the shunt and first-pass changes): the 100-step figures from that commit's clean-clone CI run, the 200-step figures from one run of the transistor run alone. The error after the step less the mean error of the four cycles before it agrees within 0.4 ps in every cycle, and counts and signs are the same, so 200 steps buy nothing for their extra time steps. The two CPU figures are not comparable: the 100-step run shared the machine with the other corners' runs.

| Figure (tt) | 100 steps | 200 steps |
|---|---|---|
| error, cycles 0 to 3 (ps) | -1.90, -1.47, -1.22, -1.86 | 1.70, 2.95, 3.59, 3.12 |
| error less its pre-step mean, cycles 4 to 9 (ps) | -99.96, -96.07, -87.99, -78.41, -67.03, -55.94 | -99.56, -95.82, -87.95, -78.47, -67.21, -56.10 |
| count_errors, sign_errors | 0, 0 | 0, 0 |
| residual after cancellation, the earlier fit through the step (ps) | -17.33 | -17.12 |
| transistor run CPU (s) | 1869, beside the other two corners | 1646, alone on the machine |

Fifty steps a cycle would save little, because the truncation test holds the step, not the bound: a whole transistor run at tt on the code of bda0fd7 took 1680 CPU-seconds at 50 steps against 1751 at 100, and started further from lock (+73.9 against -3.4 kHz), so the run keeps 100.

The run also sets chgtol to 1e-13 C, from one comparison at ff on commit ffefc00's code with the same first pass (a loop bench run with 1e-13, the transistor run alone with the default): the time step stays near its maximum, 39,700 time points against 60,700, the same counts and signs, but a simulated oscillator about 0.01 % slower, which moved the start offset from +552 to +327 kHz and the step response, less its pre-step mean, by 3.7 ps in the first cycle after the step and 8.2 ps in the sixth (details in `doc/loop_bench.md`).

### Run time

The clean-clone CI run of b088209 took 2411 s of wall time (40.2 minutes) and 14,647 CPU-seconds (244 CPU-minutes) on 8 cores. signoff starts the longest benches first, and the settle and loop benches run side by side. CPU a run, in seconds:

| Bench | tt | ss | ff |
|---|---|---|---|
| settle (block decks, LDO start, settling run) | 1072 | 1565 | 1223 |
| loop (block decks, LDO start, pump charge, transistor run) | stopped after about 20 minutes | stopped after about 20 minutes | 1660 |
| dtc (and 5 mismatch samples at tt) | 353 (314 to 326 a sample) | 356 | 391 |
| blocks | 412 | 388 | 453 |
| pump (and 8 mismatch samples at tt) | 43 (38 to 43 a sample) | 40 | 45 |
| search hold | 22 | 22 | 25 |
| ldo at 85 °C and 1.89 V | 10 | 10 | 12 |
| logic (no corner) | 100 | | |
| flow (no corner) | 799 | | |

The three planted faults of the synthesizer took 428 s of the run's wall time and the DTC's configuration under a minute. A passing run will be some minutes longer, because the loop bench's transistor runs at tt and ss stopped before their analysis.

### Blocks

Each block's own figures, with the run that made them, are in its note in `doc/blocks/`. The rows below come from the clean-clone CI run of 4af98a6, except those marked, which come from the CI run of bf49bb5 (pump, search hold, CPU) and from its helpers' and `signoff sim` runs on the present circuits (DTC on a2cd220, blocks on 3308b83):

| Figure | tt | ss | ff |
|---|---|---|---|
| static pushing in the lock band (MHz/V), at 10 MHz (MHz/V) | -43.2, -53.0 | -14.1, -44.8 | -78.3, -61.1 |
| pushing times LDO ripple gain (MHz/V), times LDO noise (Hz/rtHz) | 0.838, 0.897 | 0.672, 0.621 | 1.117, 1.654 |
| oscillator current from vreg, worst band (mA) | 2.48 | 2.47 | 2.47 |
| LDO dropout at 4 mA (V), stack margin (V) | 0.278, 0.098 | 0.273, 0.103 | 0.284, 0.092 |
| LDO ripple gain at 10 MHz | 0.0158 | 0.0150 | 0.0183 |
| LDO output noise, worst 1 to 10 MHz (nV/rtHz) | 16.9 | 13.9 | 21.1 |
| LDO start-up to 1 % (us) | 3.51 | 5.03 | 2.20 |
| vtune_window thresholds, low rising / high falling (V) | 0.397 / 1.397 | 0.377 / 1.328 | 0.417 / 1.467 |
| vtune_window current (uA) | 5.62 | 4.79 | 6.79 |
| divider's highest passing trial (MHz) | 3500 | 3500 | 3500 |
| supply spur deviation (kHz), vreg drift over its window (mV), oscillator drift (kHz) | 25.4, -0.37, -413 | 44.6, -0.09, -271 | 14.1, -0.54, -533 |
| reset pulse of the PFD (ps), pump power (mW), bf49bb5 | 188.3, 0.528 | 232.7, 0.431 | 166.0, 0.659 |
| search hold: preset (V), first UP / DN set after release (ps) | 0.9038, 217 / 228 | 0.8597, 341 / 338 | 0.9479, 194 / 124 |
| DTC power (uW), a2cd220 | 365 | 298 | 457 |
| CPU of the blocks bench (s), signoff sim on 3308b83 | 889.8 | 827.8 | 990.8 |
| CPU of the dtc bench (s), bf49bb5 (ss and ff timed out) | 728.9 | | |
| CPU of the pump bench (s), bf49bb5 | 151.3 | 133.3 | 165.8 |

### Random jitter, an estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the blocks bench estimates random jitter from the oscillator's impulse sensitivity (20 charge kicks in one transient) and `.noise` of the pump, the DTC's ramp current, the LDO (through the pushing) and the loop filter's resistors, each shaped by the model's closed loop and integrated from 10 kHz to 40 MHz at 2440 MHz (`doc/blocks/jitter.md`). The DTC's ramp source now takes its gate through a 4 MΩ and 5 pF filter, shorted while pre is high. In the CI run of b088209, on the drawn DTC, the estimate reads 0.714 ps at ss, and the DTC's share (row dtc_jitter) 0.519, 0.671 and 0.401 ps at tt, ss and ff against 0.8 ps; before the filter the DTC gave 1.93 of 1.95 ps at ss. The reference buffer, the dividers, the PFD's edges and the DTC's threshold stage are not in the estimate yet (pending list). `make budget CORNER=ss CH=2440` prints the shares and draws `doc/blocks/jitter_ss.png`, and reruns the blocks decks whenever a circuit, deck or script it depends on is newer than their output.

### Planted faults

Four planted slips, each a patch that signoff applies to a copy. R2 of the loop filter at twice its length is caught by bandwidth_high_tt, the PFD's hold left off its reset gates by search_hold, and the logic's synchroniser on the wrong edge by logic_failures, all three in the CI run of b088209. In the DTC's configuration a bit switch's gate loses its via to the code line in the layout script, and LVS catches it in the same run.

### Crossings and the full lock

The blocks' shortest benches ran once at the crossings of the specification's ranges (`doc/crossings.md`). The pump bench ran again at fourteen corners and crossings on 176b6ef: the PFD's reset pulse misses only at slow cold (264 ps against 250 ps), and the pump's power passes 0.6 mW wherever Icp times vdd comes near it. The DTC with its gate filter keeps its span at the slow crossing with low R and C and misses its bow at the slow cold one (1.59 ps against 1.5 ps, as before the filter). `make loop-full CORNER=tt CYCLES=80` ran on 61bc349 (1 µs, 4458 CPU-seconds): the 100 ps error is out in about 16 cycles, and the error then returns from a 27.4 ps undershoot on a 0.4 µs tail that follows vreg's recovery from its release, so settle_khz reads 60.5 kHz against 20 kHz (`doc/loop_full.md`, pending list).

### Logic flow

The logic goes through the kit's stock OpenROAD flow on sky130hd at 80 MHz with its slow and fast corners and a 5 % derate (`make flow`, `doc/blocks/flow.md`). The LMS now centres the residue with a running mean, six groups of registers sit behind the kit's clock gate, and rst_n is released through a two-flop synchroniser that the flow times. In the CI run of b088209 it routed with no violation, met setup and hold at both corners (0.295 and 0.434 ns slow, 3.381 and 0.071 ns fast) and draws 1.849 mW against 2 mW, with 142 of its 366 registers clocked every cycle while tracking.

## Running it

Two commands on a fresh machine, from the repository root. The first runs the main job, the loop bench at one corner, and prints the phase error of every reference cycle. The second runs the tests and the whole sign-off.

```
make loop CORNER=tt
make test
```

`make loop` runs the settle bench (its own block decks, the LDO start and the settling run) and then the loop bench (its block decks, the LDO start, the pump charge at lock and the transistor run), and each prints its stages as they start and end, with their CPU time. Under signoff the two are separate benches, so they run side by side on two cores. `python3 -m benches.loop --step-direction early` runs the transistor run's step the other way. `make blocks CORNER=ss` (also `make model`) runs the block decks at one corner and prints the model's band, loop and cold-start rows, and `make logic` runs the logic bench. `make budget CORNER=ss CH=2440` prints the random jitter estimate by source and draws its phase noise (`doc/blocks/jitter.md`), and `make flow` takes the logic through the kit's stock OpenROAD flow (`doc/blocks/flow.md`). Beside `signoff` the project needs ngspice 45, Verilator, Icarus Verilog, OpenROAD-flow-scripts under `$FLOW_HOME` and the SKY130 kit under `$PDK_ROOT`. `make datasheet` after `make test` writes `doc/datasheet.md` and its plots, and says in the datasheet which figure is missing from the run.

`make loop-full CORNER=tt` locks the whole transistor loop from a 100 ps phase error. It is outside CI because of its run time, which is recorded in `doc/loop_full.md`.
