# Full transistor lock

`make loop-full CORNER=tt` runs the transistor deck of the loop bench, with every analog block on transistors and the logic in d_cosim, from a 100 ps phase error (divider late) with no reference step, and prints the error of every cycle and its CPU time. Its default is 160 cycles. It uses the same start as the loop bench's transistor run, with every reference edge placed 100 ps early.

We ran it once at tt with 80 cycles (`--cycles 80`, 1 us) on commit dc13484, with the current-biased oscillator, on one core of a machine whose other cores were busy. It took 9164 CPU-seconds (2.5 hours) and 9486 s of wall time. Every divider cycle counted its commanded ratio (30 and 31 in turn), so the count and the dithering held through the whole pull-in.

| Cycle | 0 | 8 | 16 | 24 | 32 | 40 | 48 | 56 | 64 | 72 | 78 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| PFD error (ps) | 97.8 | 39.1 | -4.8 | -15.2 | -13.0 | -7.2 | -1.1 | 4.3 | 8.3 | 10.9 | 12.1 |
| mean vtune over the cycle (V) | 0.9273 | 0.9378 | 0.9254 | 0.9200 | 0.9192 | 0.9199 | 0.9212 | 0.9226 | 0.9241 | 0.9255 | 0.9265 |

The 100 ps error is taken out within about 16 cycles (200 ns), with an undershoot of 16.7 ps at cycle 25, as the loop's bandwidth and phase margin suggest. After that the error does not settle: it crosses zero near cycle 50 and is still rising at the end, by about 0.3 ps a cycle over the last 16 cycles, while the pump keeps adding about 3 fC a cycle and vtune keeps climbing, 6.9 mV over the last 40 cycles. So the oscillator's frequency drifts down by itself under a rising vtune. settle_khz over the last two 16-cycle windows reads 82.9 kHz, against the row's 20 kHz.

The likely cause is the oscillator's AC-coupled varactor gates. Each group's gate sits on a 600 kohm bias resistor behind a 3.2 to 4 pF coupling capacitor, a time constant of about 2.5 us. A move of vtune first moves the gate by a few per cent through the varactor, and the gate then relaxes to its bias over microseconds, so a part of each move of the tuning arrives late. The settling run's behavioural oscillator has a static tuning curve and cannot show this, and the ten-cycle transistor run is too short to see it. We have not yet simulated the oscillator alone with a vtune step to measure that slow share, and a longer full run would be needed to see the tail end.
