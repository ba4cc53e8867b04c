# LO buffer

The LO buffer turns the oscillator's sine outputs into rail-to-rail LO drive and into a clock for the prescaler. Each side is AC-coupled through a 75 fF MIM capacitor into an inverter that is biased at its own trip point by a high_po resistor (about 75 kΩ) from output to input. The sine at the gate (about 0.9 V peak to peak) is then centred on the switching threshold whatever the process corner, and two more inverters square it up and drive the 150 fF loads. Every pfet is three times as wide as its nfet (the gm/ID tables give 150 against 450 µA/µm at full gate drive), so all stages share the trip point set by the first one and the duty cycle stays close to 50 % without trimming.

Each chain inverts three times, so lop is driven from the inn side and lon from the inp side. Two small cross-coupled inverters between the second-stage outputs pull the two chains into antiphase, and they are too weak to latch.

The prescaler clock (ck) is a separate chain of three inverters tapped from the first stage of the inp side, so the prescaler's clock load and its edges do not disturb lop. A dummy inverter loads the first stage of the inn side in the same way to keep the two sides matched.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.8 V |
| vss | supply | ground |
| inp, inn | input | oscillator outp and outn, AC-coupled inside the block |
| lop, lon | output | rail-to-rail LO, 150 fF load each |
| ck | output | rail-to-rail single-ended clock for the prescaler (about 25 fF of clock pins) |

## Sizing

| Stage | nfet / pfet (µm, L 0.15) | Reason |
|---|---|---|
| Coupling capacitor | 6 × 6 MIM, 75 fF | about four times the stage-1 gate, so 0.87 of the swing reaches it |
| Stage 1 (self-biased) | 2 / 6 | smallest stage that still gains at 2.84 GHz at ss |
| Stage 2 | 4 / 12 | fanout 2 |
| Output driver | 8 / 24 | 150 fF at fanout 5, rail to rail up to 2.84 GHz at tt |
| Cross-coupled pair | 0.7 / 2 | a sixth of stage 2 |
| ck chain | 1 / 3, 2 / 6, 3 / 9 | light tap on stage 1, then fanout 2 |

The input capacitance seen by the oscillator is 8.1 fF per side with 31 kΩ in parallel at 2.44 GHz (small signal at the trip point, tt, from the input sweep). The wiring from the tank to the coupling capacitor is not included and should be added to the tank's capacitance budget.

## Results

The testbench drives inp and inn with a 0.5 V peak sine per side around 0.6 V through 50 Ω and loads lop and lon with 150 fF of MIM. Figures are taken at 2.44 GHz from the schematic with junction areas.

| Figure | tt | ss | ff |
|---|---|---|---|
| Duty cycle of lop (%) | 50.6 | 51.1 | 49.6 |
| lop peak to peak (V) | 1.86 | 1.69 | 1.96 |
| Power (mW) | 4.76 | 4.40 | 4.93 |

The peak-to-peak swing includes a little overshoot past the rails from the output stage's gate-drain coupling. Power is dominated by the loads, which alone take 2.4 mW at 2.44 GHz. It rises with frequency to 4.84 mW at 2.4835 GHz and about 5.4 mW at 2.84 GHz at tt, but the oscillator only runs above 2.4835 GHz during the band search. With 0.4 V or 0.6 V peak at the input the duty cycle moves by less than 0.2 % at tt and ss. At the crossings the duty cycle is 46.7 % for ss at -40 °C and 1.71 V, and 51.8 % for ff at 85 °C and 1.71 V. The slow, cold case is the closest to the 45 % limit.

## Simulation

```
python3 benches/rundeck.py tt benches/prescaler.sp build/work/rfdiv/tt 4
taskset -c 4 ngspice -b sweeps/rfdiv_input.sp
```

The first command prints the figures above together with the prescaler's. The second writes the input capacitance against frequency to build/tables/rfdiv_input.txt. The crossings were run with the same deck and a header from kit_header in benches/rundeck.py, with the temperature and supply changed.
