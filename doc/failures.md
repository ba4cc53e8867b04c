# Design failures

Each entry is a failure met while the first cut was built: what was seen, its cause, and the fix taken or proposed. Open ones are also on the pending list.

## Oscillator does not start at slow and cold

At ss and -40 °C the oscillator does not start in any band (crossing run of the vco bench, once). The lvt thresholds add to about 1.26 V there, above the 1.18 V of vreg, so the complementary pair has a small-signal margin of only 0.6 to 0.8 at 0.26 mA. A pair twice as wide still stayed under a margin of 1, and its capacitance has no room in the tank. The fix is an NMOS-only pair with a centre-tapped coil fed from vreg, or a higher vreg for the oscillator. Open.

## Oscillator current over budget at fast, hot and low supply

At ff, 85 °C and 1.71 V the oscillator draws 4.05 mA from vreg against 3.5 mA (crossing run of the vco bench). The 79 ohm tail resistor limits the current only weakly. The fix is a tail current source from the bias block. Open.

## Thin LDO phase margin at ff and slow-cold

The LDO's phase margin is 47.9° at ff and 48.4° at ss and -40 °C, at 0.5 mA load, against the 45° it was designed to. The output pole at light load sits near crossover. A larger gate capacitor would add margin and slow the end of start-up, which at ss already takes 2.55 us of the 3 us shared with the bias. Kept as it is, and watched.

## Bias current ibn follows the core

ibn stays within 9.8 to 10.0 uA at the three corners but moves from 6.9 to 14.1 uA over the crossings, because it comes from the constant-gm core and not from vbg/R. The LDO's amplifier tolerates that range. No change.

## LO buffer power near its budget

The LO buffer takes 4.76 mW at 2.44 GHz and about 5.4 mW at 2.84 GHz against 5 mW, most of it the 150 fF loads (2.4 mW). Above 2.4835 GHz the oscillator runs only during band search. A lighter output driver with two-finger devices would give margin. Open.
