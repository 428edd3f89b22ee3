# Share of the input taken by the pump copies in the mismatch run

Seen: in the clean-clone run of 73b9398 the untrimmed charge per pulse (gain code 8) of the ten tt samples lay between 111 and 147 fC, every one above the 108 fC of the nominal tt part, and their untrimmed residuals between -1 and -16 ns against -2.7 ns. Samples 2, 3, 7 and 10 then missed the 1 uA window (245.4, 219.5, 238.1 and 215.7), samples 2 and 10 took gain code 0 and five took pump code 0.

The membrane swing was not the cause. On a 3 us deck at 500 nA (gain 8, pump 4), sample 2 swung mem by 0.439 V against 0.427 V nominal (+2.9%), while its period was 259 ns against 213 ns (+22%). Printed at the operating point, the common-gate device carried 304 nA of the 500 nA input in sample 2 against 363 nA nominal: the idle copies, which share vg and pd and feed the dump, took 39% of the input instead of 27%. Across samples 1, 2, 3, 5, 7 and 10 the common-gate share was 54 to 69%, against 72.7% nominal.

Cause: the kit draws mismatch once per instance, with a threshold spread of 3.9 mV over the square root of the area in um2. The drawn pump is extracted as one instance per unit finger (0.15u by 0.13u, about 28 mV each), while nc_conveyor wrote the common-gate device as one 50-finger instance (about 4 mV). In weak inversion a unit's current goes as the exponential of its threshold shift, so a sum of separately drawn units carries a mean gain of about exp(sigma^2/2), which the single instance does not. The copies' share was therefore biased upwards in every sample, which lowered the input gain and raised tau_p.

Fix: nc_conveyor writes the common-gate device as 50 single units, as a drawn device of 50 fingers would be extracted, so both sides of the ratio draw their mismatch per unit. With the same six samples the common-gate share was 64.8 to 76.8%, mean 69.8%. `signoff sim signoff/dabra.toml midpoint --corner tt --samples 2` then gave:

| Part | Untrimmed charge (fC) | Untrimmed residual (ns) | Gain code | Pump code | 1 uA code | Midpoint error (LSB) |
|---|---|---|---|---|---|---|
| tt | 107.95 | -2.06 | 4 | 2 | 225.29 | 0.28 |
| sample 1 | 114.06 | -3.31 | 3 | 1 | 223.13 | 0.78 |
| sample 2 | 114.24 | -3.59 | 3 | 3 | 232.07 | 0.33 |

The spread of a sum of 19 unit copies against 50 units is still about 4% of the input, so the copy units stay the largest source of mismatch in the gain and the pump. A unit of four times the area would halve it, at the cost of about four times the gate capacitance on vg, which the conveyor's lag network would have to absorb.
