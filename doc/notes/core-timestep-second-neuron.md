# Core timestep failures with the second neuron

With the second neuron the power deck at tt stopped with "timestep too small" at 13.13 us with no step limit and again with a 0.25 ns limit, on the photodiode's area diode, and passed with 0.1 ns (`signoff sim signoff/dabra.toml power --corner tt`, build/p_tt/spec/power/tt/command.log). The convert deck at tt also needed a retry. The failure falls just after a membrane detection edge, as in the first cut. The core decks integrate with the trapezoidal method, while the neuron bench uses Gear and has run at every corner and at 0 and 70 C with a 0.1 ns step limit and no failure. The cause is not found yet.
