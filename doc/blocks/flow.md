# Logic through the OpenROAD flow

The logic is placed and routed by the kit's stock OpenROAD-flow-scripts on sky130hd. `flow/run.sh` points the flow's own Makefile at `flow/config.mk` and a build folder outside the sources (`build/flow`, or the bench's folder under signoff), so nothing of the flow is copied into the project. Yosys reads the SystemVerilog through its built-in `read_slang` (`SYNTH_HDL_FRONTEND = slang`). Synthesis runs with `SYNTH_ARGS = -noabc`, the floorplan is filled to 45 % (`CORE_UTILIZATION`), and `OR_SEED = 7` is the only seed.

The flow times and repairs two corners in one session (`CORNERS = slow fast`):

| Corner | Liberty |
|---|---|
| slow | sky130_fd_sc_hd__ss_100C_1v60 |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 |

Both lie beyond the specification's ss (1.71 V, 85 °C) and ff (1.89 V, −40 °C) corners, so the slack at each is on the safe side. After the flow, `flow/readback.tcl` loads the final database and its extracted parasitics, and reports the worst setup and hold slack at each corner and the power with the typical library (tt, 25 °C, 1.8 V).

## Constraints

`flow/synth_logic.sdc` clocks the logic at 80 MHz (12.5 ns) with 0.1 ns of uncertainty and derates every cell and wire by 5 % (0.95 early, 1.05 late). Every register of the reference domain runs on the falling edge, so paths from and to the ports get half a period:

| Ports | Constraint | Reason |
|---|---|---|
| all inputs | 1 ns after the rising edge | the PFD's sign settles within 1 ns of the reference edge |
| all outputs | 1 ns before the rising edge | the divider and DTC take p, s and the code about 6 ns after the falling edge |
| div | own clock, 10 ns | a band search can run the oscillator near 2.6 GHz at the ratio 29 |
| Gray count into the synchroniser | 10 ns max delay without clock latency, no hold check | its bits must arrive within one divider period of each other |
| rst_n | not timed | the reset comes from the host, and the logic has no reset synchroniser |
| band, gain, bleed and ctrl presets | not timed | they are steady through reset and read only during it and at the first edge after it |

## Results

The bench `benches/flow.py` runs the script and prints the figures. Under signoff it is `python3 -m benches.flow --signoff`, and `make flow` runs it into `build/flow`. The route violations are the detailed router's count after its last iteration. A missing log, an unreadable line, a slack of 1e30 (no constrained path) or a failed step fails the bench.

The figures below come from `signoff sim signoff/synth.toml flow` at commit 04be2f6, on one core. The routed block holds 4578 instances (fill and taps included) on 36,700 µm² of cells, 52 % of the core once the flow's buffers and hold cells are in.

| Figure | Value | Row | Limit |
|---|---|---|---|
| route_violations | 0 | flow_drc | at most 0 |
| setup_slack_slow_ns | 0.255 | flow_setup_slow | at least 0 |
| hold_slack_slow_ns | 0.430 | flow_hold_slow | at least 0 |
| setup_slack_fast_ns | 3.385 | flow_setup_fast | at least 0 |
| hold_slack_fast_ns | 0.056 | flow_hold_fast | at least 0 |
| power_mw | 4.42 | logic_power | at most 2 (missed) |

The tightest setup paths at the slow corner run from the falling-edge registers to the band and status outputs, within the half period those get. The tightest hold paths at the fast corner are in the offset loop's history shift register, where the flow's hold repair stops at its 0.05 ns margin.

## Power

The power is read with a fixed activity rather than the logic bench's waveforms. Every net switches in a tenth of the cycles, the host's pins and the presets are steady, and the PFD's sign changes in half the cycles, as the bench's offset cases find it balanced (a mean between 0.3 and 0.7).

The power misses its 2 mW by more than a factor of two, and the activity is not the cause. On an earlier layout of the same RTL, with only the sign switching and no activity given to the internal nets, the logic drew 3.5 mW, half of it in the clock tree and half in the clock pins of its 518 registers. Bringing the logic under 2 mW needs fewer registers on the reference clock or clock gating of those that hold still while the loop tracks, which is a change to the RTL.

## Run time

The bench took 1614 CPU-seconds (27 minutes) on one core. Detailed routing took 1135 s of it and global routing 330 s, most of both in the router's pin access, which is run once in each stage. Synthesis, placement and the clock tree took under 2 minutes together. The architecture's budget for this bench is 8 minutes, so the flow is well over it.
