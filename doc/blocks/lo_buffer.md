# LO buffer

The LO buffer turns the oscillator's sine outputs into a rail-to-rail LO into 150 fF a side and into a clock for the prescaler. Each side has two gain stages, each AC-coupled through a MIM capacitor into an inverter that a high_po resistor (about 75 kΩ) from output to input biases at its own trip point. Because every stage that sees less than a rail-to-rail swing is biased this way, the trip-point difference between one stage and the next is never amplified at DC. Inverters are DC-coupled only after the second stage, whose output swings more than 1.2 V peak to peak at every corner.

The gain stages use lvt devices on both sides. At ss, -40 °C and 1.71 V the tank swings only 0.66 to 0.70 V peak differential, and a self-biased stage of regular devices has so little overdrive at its trip point that it gains 0.6 at 2.4 GHz, where the lvt stage gains 1.5 to 2. The lvt pfet's minimum length is 0.35 µm, so its gate is large, and the stages are kept small. A pre-driver and a driver of regular devices follow. Each side inverts four times, so lop follows inp and lon follows inn.

The two sides run from the tank's two phases, which the coil holds in antiphase, and nothing couples them inside the block. A mismatch of 10 mV at a first-stage trip point moves that side's edges by about 2 ps at the tank's slope. The prescaler clock (ck) is a chain of three inverters tapped from the second stage of the inn side, and a dummy inverter loads the inp side in the same way. The tap is not on the pre-driver, because its edges are too slow at ss and 3.5 GHz.

The tank's mean falls by about 0.2 V as it starts to swing. The coupling capacitors take their new charge on a time constant of about 10 ns, and meanwhile the LO's duty cycle moves by up to 5 %, but every stage switches from the first cycles.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.8 V |
| vss | supply | ground |
| inp, inn | input | oscillator outp and outn, AC-coupled inside the block |
| lop, lon | output | rail-to-rail LO, 150 fF load each |
| ck | output | rail-to-rail single-ended clock for the prescaler (about 30 fF of clock pins) |

## Sizing

| Stage | nfet / pfet (µm) | Reason |
|---|---|---|
| Input coupling | 6 × 6 MIM, 75 fF | about five times the stage-1 gate |
| Stage 1, lvt, self-biased | 1.25 / 2.5 (pfet L 0.35) | 1 µm gains too little into stage 2 at ss, 85 °C and 3.5 GHz |
| Stage 2 coupling | 7 × 7 MIM, 100 fF | 0.8 of stage 1's swing reaches the gate |
| Stage 2, lvt, self-biased | 2 / 4 (pfet L 0.35) | drives the pre-driver and the clock tap |
| Pre-driver | 2.5 / 5.5 | fanout about 3.5, pfet 2.2 times the nfet to centre the LO's duty cycle |
| Output driver | 7 / 21 | 150 fF at 1.63 V of 1.71 V at ss, -40 °C; 8 / 24 gives 0.03 V more for 0.07 mW |
| ck chain | 1 / 2.5, 2 / 6, 3 / 9 | light tap on stage 2, then fanout 2 |

The input capacitance seen by the oscillator is 6.3 fF a side with 27.3 kΩ in parallel at 2.44 GHz (small signal at the trip point, tt). The wiring from the tank to the coupling capacitor is not included and should be added to the tank's capacitance budget.

## Results

The lo_chain bench runs the oscillator and its coil into the LO buffer, prescaler and counters exactly as synth_top wires them, with vreg held at the LDO's operating point, band 8 at vtune 0.71 V (the lock point of 2400 MHz at ss, -40 °C and 1.71 V), ratio 30 through the kit buffers, 150 fF of MIM on lop and on lon and the DTC's input on div. It counts, from 2 ns after the tank first reaches 90 % of its running swing, every divider cycle against 30 tank cycles (a missing one is an error) and every tank cycle on ck, lop and lon (an edge needs a swing from under 20 % to over 80 % of vdd). Swing and duty cycle are read from 40 ns after the start, once the coupling capacitors have settled. Every figure is from the schematic with junction areas, in `signoff sim signoff/synth.toml lo_chain blocks` on 0c9ac45.

| Figure | tt | ss | ff | ss, -40 °C, 1.71 V | the same, 5 mismatch samples |
|---|---|---|---|---|---|
| Tank, peak differential (V) | 0.745 | 0.651 | 0.826 | 0.680 | 0.665 to 0.700 |
| Divider cycles not 30, or missing | 0 of 10 | 0 of 9 | 0 of 10 | 0 of 10 | 0 in every sample |
| Tank cycles missed on ck | 0 | 0 | 0 | 0 | 0 |
| Tank cycles missed on lop and lon | 0 | 0 | 0 | 0 | 0 |
| Least LO swing (V) | 1.84 | 1.62 | 1.95 | 1.64 | 1.62 to 1.64 |
| LO duty cycle (%) | 51.4 to 51.5 | 49.9 to 50.1 | 50.6 to 50.7 | 48.4 to 48.6 | 46.3 to 50.2 |
| LO buffer power from the vco deck (mW) | 4.50 | 4.02 | 4.71 | | |

The rows lo_chain_* hold these counts at 0, the swing at 1.55 V or more and the duty cycle within 45 to 55 % at each corner, at ss, -40 °C and 1.71 V, and there over five mismatch samples. Before this design the same bench at ss, -40 °C and 1.71 V read no LO cycle at all in 300 ns with nominal devices and with each of five samples, and in one sample ck stalled for 285 cycles and the divider lost 8 cycles.

With a sine into the buffer (the prescaler deck, 0.3 V a side at 2.44 GHz, on 0c9ac45's buffer) the duty cycle of lop is 50.9, 50.2 and 49.5 % at tt, ss and ff, and its peak-to-peak swing 1.84, 1.59 and 1.96 V. At ss, -40 °C and 1.71 V a sine of only 0.2 V a side (0.4 V peak differential, 60 % of the tank's least swing) still gives a full LO and ck with nominal devices and with each of twenty mismatch samples (sine deck outside the project). Power is dominated by the loads, which alone take 2.4 mW at 2.44 GHz. The row lo_buffer_power takes the vco deck's largest power inside the channels (the table's last line), against 5 mW; the previous buffer drew 4.87 mW at ff in the same deck.

## Simulation

```
signoff sim signoff/synth.toml lo_chain --corner ss --at temp=-40 --at vdd=1.71
python3 benches/rundeck.py tt benches/prescaler.sp build/work/rfdiv/tt 4
taskset -c 4 ngspice -b sweeps/rfdiv_input.sp
```

The first command runs the lo_chain bench at slow and cold, with its five mismatch samples (about 400 CPU-seconds a run). The second prints the sine-driven figures together with the prescaler's. The third writes the input capacitance against frequency to build/tables/rfdiv_input.txt.

The lo_chain bench takes 50 time steps a cycle at 2.4835 GHz. One run at ss, -40 °C and 1.71 V with 100 steps (b35d07c's deck and buffer, run alone) gave the same counts, a swing 2.3 mV higher and duty cycles within 0.003 %, each under a tenth of its margin to its limit, in 588 CPU-seconds against 391.
