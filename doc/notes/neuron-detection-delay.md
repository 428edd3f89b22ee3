# Detection delay against membrane slope

The first neuron gave detection delays of 40, 19 and 14 ns at 125, 500 and 875 nA. Cause: the excess current of the threshold device charges the detector node, so the delay grows roughly as one over the square root of the slope. Sixteen sink units with a wider cascode, smaller devices on the detector node, a first inverter skewed to trip low, and feedback gated from the detector node and from spike brought it to 34, 16 and 12 ns. With the 9 x 9 um membrane the neuron bench gives lost times of 32.0, 17.3 and 1.7 ns (run of `signoff sim signoff/dabra.toml neuron --corner tt`). The target is 3 to 7 ns with about 1 ns of spread, so this is the main open fault of the first cut (R2).

Two faults were fixed on the way. The sink sat in triode at the trip, with its drain at 0.02 V and vcn moved by 20 to 40 mV through the cascode gate. A 0.5 um cascode (w=6u, two fingers) fixed it. The feedback pulled the membrane about 0.2 V past the threshold, about 40 fC per pulse, and smaller feedback devices brought the membrane minimum from 0.62 V to 0.77 V.

A current-mode feedback was drawn on a scratch copy: an NMOS diode on the detector node takes the current that the sink cannot, and a mirror of it pulls mem down, with a starved sense stage driving spike. Three mirror sizes were started at tt and their results were not read, so nothing is known of them yet.
