# Full transistor lock

`make loop-full CORNER=tt` runs the transistor deck of the loop bench, with every analog block on transistors and the logic in d_cosim, from a 100 ps phase error (divider late) with no reference step, and prints the error of every cycle and its CPU time. Its default is 160 cycles. It uses the same start as the loop bench's transistor run, with every reference edge placed 100 ps early.

It has not been run with the present deck. The one earlier trial, 20 cycles from the previous deck, took about 35 minutes of CPU for 277 ns and ended 399 ps off, drifting. That deck set `rshunt`, which made the oscillator run 3.5 % fast (failure log), so its drift says nothing about the circuit. The present transistor run costs about 15 minutes of CPU for 150 ns at tt, so 160 cycles (2 us) would take about 3.5 hours; that is an estimate from the loop bench's run, not a measurement.
