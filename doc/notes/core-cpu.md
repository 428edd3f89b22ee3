# CPU time of the core benches

A core transient costs about 4 s of CPU for each pulse, and little between pulses. In a 10.8 us fit deck at tt, 94% of the 44,470 time points lay within 100 ns of a spike, about 1,100 points for each pulse. They are spread over some forty switching nodes of the neuron, reset and pump logic and the clock buffer, each taking 20 to 40 points at the tolerances that the solver needs (see the note on timestep failures). The first cut, with fewer logic nodes and default charge tolerance, took about 300 points and 0.5 s for each pulse.

A bench therefore costs what it counts. At tt a trim search of about 100 pulses takes 6 minutes, the convert deck (44 us at 500 nA, 260 pulses) 17 minutes, and the old power deck (22.5 us at 1 uA) 15 minutes, which is why convert and power ran past their limits in the clean-clone run of commit 663670b.

The benches were cut down as follows:

| Change | Saving |
|---|---|
| the trim of a part is searched once and held in build/trim for its other benches, since midpoint, supply, ripple and convert take the same part | seven searches of twenty in a whole run |
| the power deck averages over the whole periods between 2.2 and 6.3 us instead of a 20 us window | 15 to 4.3 minutes (258.6 s, `signoff sim signoff/dabra.toml power --corner tt --samples 0`) |
| the confirming fit plans its levels after the first from the charge of the first fit, with a 20% margin, instead of the slowest gain | 384 to 356 s for a midpoint run at tt, with the first level planned too |
| levels after the first settle for 0.5 us instead of 1 us, because the core has already started | 356 to 263 s for a midpoint run at tt, with the first level planned too |

The first level keeps 1 us of settling and the length planned for the slowest gain, because at fast the core takes about 3 us from its operating point to its first pulse. With 0.5 us, or with the first level planned from the charge, a fit at fast had only 3 or 4 settled pulses at 125 nA, which failed the search.

## XSPICE elements in a core deck

The convert deck ran the core, the input bridges and dabra_ctrl in one transient, and did not finish within 30 minutes at tt on its own (`signoff sim signoff/dabra.toml convert --corner tt --samples 0`). On 2.5 us copies of that deck at tt, the core alone took 54.6 s of CPU, the core with only the spike bridge 90.4 s, with only the clock and reset bridge 97.6 s, and with both bridges 98.5 s; the d_cosim instance added 4% on a 5 us copy. Any XSPICE element doubles the time points around each pulse (26,132 against 13,592 within 100 ns of the 12 pulses), whatever node it reads, so the cause lies in how ngspice steps a circuit that holds event-driven elements, not in the bridges' own breakpoints.

dabra_ctrl has no path back into the core, so the convert bench now runs the core first, with no XSPICE element, and then benches/control.sp, in which a d_source replays the spike_clock edges 100 ps late, as the input bridge delayed them, into the same d_cosim instance. The control deck takes about 2 s.

## Whole run with the drawn cells

The clean-clone run of commit 73b9398 took 352 CPU minutes and 3113 s on 8 cores. By bench: midpoint 120 (thirteen parts, 7 to 14 minutes a search), convert 110, ripple 52, startup 30, neuron 13, power 7, the four drawn cells' own configurations 8, the rest under 10. The extracted cells cost about 1.7 times the schematic per pulse (540 s against 263 to 356 s for a midpoint run at tt), so the 150-minute budget is not met. A bench that waits for a trim record holds a job slot while it waits, which lengthens the wall time but costs no CPU.
