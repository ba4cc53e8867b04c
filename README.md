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

RESULTS_TABLE

## Running it

Two commands on a fresh machine, from the repository root. The first runs the main job, the loop bench at one corner, and prints the phase error of every reference cycle. The second runs the tests and the whole sign-off.

```
make loop CORNER=tt
make test
```

The project needs `signoff`, the group's sign-off tool, on the PATH, with ngspice 45, Verilator, Icarus Verilog and the SKY130 kit under `$PDK_ROOT`. `make test` runs pytest and then `signoff run signoff/synth.toml` whole. Only a last line of `SIGNOFF PASS` from that run is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list `signoff/pending`, which CI prints before the run.

`make loop-full CORNER=tt` locks the whole transistor loop from a 100 ps phase error. It is outside CI because of its run time, which is recorded in `doc/loop_full.md`.
