# PFD

The PFD is the usual tri-state detector built from two kit flip-flops (sky130_fd_sc_hd__dfrtp_1) with D tied high. The reference clocks the up flop and the divider clocks the down flop. Once both are set, an AND of the two states, delayed by a buffer, pulls the shared RESET_B low. Next to it sits a symmetric arbiter that reports which of the two states rose first, for the LMS and offset loops in the logic.

## Ports

| Port | Direction | Use |
|---|---|---|
| vdd, vss | supply | 1.8 V and ground |
| ref | in | reference from the top level's kit inverters |
| div | in | DTC output |
| up, upb | out | gates of the pump's up dump switch (up) and up out switch (upb) |
| dn, dnb | out | gates of the pump's down out switch (dn) and down dump switch (dnb) |
| sign | out | high when up rose before dn in the latest cycle, to a logic flop |

The pump's up current flows to out while upb is low, and its down current while dn is high. up and dnb are the matching dump-side gates.

## Operation

### Reset

The reset is an and2 of the two states, a buf_1 and an inv_2 into RESET_B. The flops themselves are too slow to define the pulse, because RESET_B to Q takes about 160 ps. So the states are gated with resetb (a nand2 per side) before the drivers, and the pulse ends one gate after resetb falls. At tt the time both gated states are high is 219 ps. The flops clear afterwards and resetb stays low for another and2 plus buffer delay, 350 ps in all.

We first tried a plain NAND into RESET_B with no delay. It released RESET_B after about 200 ps, after the flop's slave had flipped but before its master had, and the up flop came back for a second pulse in the same cycle. The extra hold on RESET_B is what fixes that, and gating the outputs is what keeps the pulse short in spite of it.

The and2 cells sit in a pair with swapped pins so that upstate and dnstate see the same load. The arbiter depends on that.

### Switch drivers

Each gated state feeds an inverter and a pass gate, which give the two polarities with nearly the same delay. The last stage is our own skewed inverter per output:

| Output | Fast edge | Slow edge | NMOS / PMOS (um) |
|---|---|---|---|
| upb, up | fall, 2 um NMOS | rise, 1.4 um PMOS | 2 / 1.4 |
| dn, dnb | rise, 4 um PMOS | fall, 0.5 um NMOS | 0.5 / 4 |

The skew makes each switch pair in the pump cross where both switches conduct. With balanced edges the pair crossed at mid-rail, where both NMOS switches were off for a moment. The sink then pulled its drain node down by 200 mV, and out had to refill that node on the next edge. With about 100 fF on the node that is of the order of 20 fC, against 53 fC in the whole pulse.

The weak devices were trimmed so that the up and down charge balance at zero skew at tt. The balance does not hold exactly over the corners or over the out voltage (see the pump page), and the bleed current in the pump takes up the rest.

### Arbiter

The arbiter is a cross-coupled nand2 mutex on the raw rising state edges. The up side is set by up winning and cleared by down winning. Both grants go through an inverter into a NOR latch, and sign is the latch output through a buf_2. The other latch node drives an identical dummy buffer.

The inverters between the mutex and the latch matter. With the latch driven straight from the grants, the latch's input capacitance depends on the stored sign, and the mutex showed about 4 ps of hysteresis (it kept the previous decision). With the inverters the measured offset is under 0.1 ps.

The latch changes only when the first edge of the next cycle arrives, so sign is valid from about 2 ns after the later edge until the next reference edge. The logic samples it on the falling reference edge, 6.25 ns after the rising one.

## Results

The PFD is measured together with the pump in `benches/pump.sp` (see the pump page for the bench). Figures for this block:

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| reset_pulse_ps | 219 | 292 | 182 | 150 to 250 at tt |
| arbiter_offset_ps | -0.04 | 0.04 | -0.04 | |
| pfd_power_mw | 0.059 | 0.053 | 0.066 | 0.2 at tt |

reset_pulse_ps is the time both gated states (upinv and dninv low) overlap at zero skew. arbiter_offset_ps is the skew (divider edge minus reference edge) at which sign flips, from an eight-step bisection of ±10 ps, so it is resolved to 0.08 ps. sign was 0 at -100 and -10 ps and 1 at +10 and +100 ps at every corner. The figures are schematic simulations without mismatch. With mismatch the offset will be set by the flops and the mutex, and the offset loop in the logic cancels it.
