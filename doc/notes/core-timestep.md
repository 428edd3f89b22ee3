# Timestep too small in core transients

Long core transients stopped with "timestep too small", with the photodiode's area diode named as the troubled device. The first cut retried each deck with a 0.25 ns and then a 0.1 ns step limit, which cost three to five times the CPU of a clean run and still failed for start-up at fast.

Every stop of the second design fell at the start of a regeneration: the neuron's detector (det, sense and snk moving by 0.2 V within one step), the pump's trip (sense and senseb) or the neuron's width-end sensing (wend). The step before each stop was at the 1 ns limit, and the nodes of those loops carried only device capacitance. The photodiode is only the last device that failed its convergence test. A 4.9 pF capacitor in its place moved the stop to another trip (4.69 us instead of 8.85 us in the same deck) and did not remove it.

Fix: each node of a regenerative loop in the neuron carries 2 fF of estimated wiring, and the pump's trip nodes 1 fF. The fit deck of the midpoint bench at tt, with the drawn membrane, then ran 13 us with Gear integration and a 1 ns step limit (22008 points, 75 s of CPU). With a 3 ns limit the same deck still stopped at 10.96 us, so the core decks keep the 1 ns limit, and Gear, because the trapezoidal method stopped in decks that Gear finished. No deck is retried, and a stop voids the run.

# CPU time

The whole sign-off run of the first cut took 186 CPU minutes. The midpoint bench cost most, because the trim search ran two fits at pump codes 0 and 7 and four 20 us windows for each of the 13 parts, and retries after timestep failures added to that. The trim now takes one fit at the nominal codes and one confirming fit at the chosen codes, each a stepped transient of a few settled periods per current, and the midpoint codes are taken from the confirming fit. The core decks cost about 6 s of CPU for each microsecond at tt.
