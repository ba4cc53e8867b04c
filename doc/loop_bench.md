# Loop bench

The loop bench (`model/loop.py`, run by `make loop CORNER=...` and by signoff as bench `loop`) closes the synthesizer at one corner in two runs, because a full transistor lock from a phase error takes far longer than a corner's share of CI.

## Runs

First the vco, divider and dtc benches run at the corner, one ngspice each and in parallel. From the vco bench we take the band nearest 2440 MHz at 0.9 V, fit a cubic to its tuning curve, solve for the lock voltage, and keep the capacitance that the oscillator presents on vtune. The dtc bench gives the LSB, from which the DTC gain register is set to T_vco / 80 / LSB with 8 fractional bits.

The settling run starts at channel 2440 from the preset vtune of 0.9 V and a 100 ps phase error (divider late), and runs 320 reference cycles (4 us). The oscillator and dividers are one behavioural element (`benches/behavioural/osc_divider.sp`). It integrates the oscillator's phase from the fitted tuning curve, loads vtune with the fitted capacitance, and emits only the divider edge, early by r/80 of an oscillator period as the real dividers are. Two kit inverters drive the DTC from it. The DTC, PFD, pump, loop filter and bias are transistors, and the DTC code reaches the DTC through kit buffers, launched on the falling reference edge one cycle after the p and s of its step. Two short runs of three cycles first place the start so that the first edge is 100 ps late. The run prints the mean PFD time error of each 16-cycle window and settle_khz, the frequency error from the drift of the mean error over the last two windows.

The transistor run has every analog block on transistors through `circuits/synth_top.sp`, and the logic in d_cosim. It starts in lock: the filter is initialised at the lock voltage, the oscillator is kicked, and a short start-up run finds the first DTC edge. The main run places the first reference edge on it and the second one cycle of the first ratio later, runs twelve reference cycles at 200 steps per oscillator cycle, and delays the reference by 100 ps after the second cycle. It prints, for each reference cycle, the PFD time error, the pump's net charge and the residue, then count_errors (divider cycles whose oscillator count differs from the ratio loaded at their opening edge), sign_errors (cycles with an error over 5 ps whose net charge has the wrong sign), the residual that the residue leaves after cancellation, and power_mw from the supply over the twelve cycles.

## Simulator notes

- d_cosim's outputs are zero at the operating point, which would start the bias, LDO and oscillator from off. The transistor run therefore drives the controls that the logic holds through a run (enable, band, trim and bleed) from the bench at their running values, and checks the logic's own copies of them against those values in every cycle. p, s, the DTC code and the preset come from the logic.
- KLU is three times faster than the default solver on the transistor run, but stops with a time step too small about a nanosecond in unless every node has a 100 pS shunt (rshunt). The shunt drains about 0.3 nA from the filter, a drift of 9 kHz a cycle.
- A differential initial condition of more than a few millivolts across the coil also stops KLU at the first step, so the kick is 3 mV each way.
- The vco bench runs about 55 steps per cycle, where the trapezoidal rule slows an LC tank by 0.11 %. The fit corrects the tuning curve to the true frequency before the lock voltage is solved, because the transistor run at 200 steps per cycle is within 0.01 % of it.
- The behavioural element's edge passes through an RC of 20 ps before the inverters, so that the time-step control resolves it whatever the step. Without it the edge times moved by up to 20 ps with the maximum step.
- ngspice prints "Error: ... out of range for cosh" when the kit varactor's expression overflows during a Newton iteration that it then recovers from. The bench treats only aborted runs, a time step too small, missing vectors and netlist errors as failures.
