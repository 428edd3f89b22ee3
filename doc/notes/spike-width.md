# Spike width at the fast corner

The spike is held by a reset-dominant latch until a starved ramp ends on the trip level of an NMOS sensed against two bias units. With a 2 x 2 um ramp capacitor the high time was 1.9 ns at tt and 0.86 ns at fast (`signoff sim signoff/dabra.toml neuron --corner fast`), against 2 ns at every corner. The ramp current follows the bias, but the trip level is an NMOS gate-source voltage and falls by about 0.1 V at fast. A 3.6 um capacitor gave 3.8 ns at fast and 8.9 ns at slow, and the 3 um one that is kept gives 2.6 ns at fast, 4.5 ns at tt and 6.8 ns at slow.

The wide spread between the corners is part of the lost time, and a sense level with a smaller corner spread would shorten it at slow.
