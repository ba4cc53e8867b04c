# Full transistor lock

`make loop-full CORNER=tt` runs the transistor deck of the loop bench, with every analog block on transistors and the logic in d_cosim, from a 100 ps phase error (divider late) with no reference step, and prints the error of every cycle and its CPU time. Its default is 160 cycles.

Only a 20-cycle run has been made (`python3 -m model.loop --corner tt --full --cycles 20`, one core, while CI ran beside it). The start-up run and the 277 ns main run took about 35 minutes, about 8 ns of simulated time a minute. The error went from 99.9 ps to 13.0 ps in three cycles, and then drifted up to 399 ps by cycle 19, because the transistor oscillator runs about 4 MHz slower than the fitted curve that set the starting vtune. The pump's charge grows with the error (16.99 fC at cycle 5 to 113.67 fC at cycle 19), so the loop is pulling in, but 20 cycles are far short of lock. The run ended on its own settle_khz check, which needs 32 cycles. At the measured rate, the settling run's 200 cycles to lock would take about 5 hours of CPU; that is an estimate from this run, not a measurement.
