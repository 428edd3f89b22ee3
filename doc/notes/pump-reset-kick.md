# Pump ratio following the reset kick on vg

The proportional part of the pump charge at code 4 changes by 10.4% at tt, 5.4% at slow and 9.2% at fast between 125-500 nA and 500-875 nA, against 2% (pump bench, `signoff sim signoff/dabra.toml pump --corner tt|slow|fast`). The pump interval starts right after the reset, while vg still carries the kick of the membrane step through the common-gate device's overlap, so the copies and the common-gate device run up to twice their mean current then. The pump takes its share of that excess, and the excess is neither constant nor proportional to the input, because the loop recovers at a rate that follows the current and the tail of one period overlaps the next at high rates.

With 20 pF on vg in a copy of the bench at tt, which removes the kick, the change is 0.54%, the steps are 0.62 ns or more and tau_p runs from 4.66 to 9.48 ns, so the copies and the one-shot hold the ratio on their own. A capacitor from sense (low from the reset to the end of the pump interval) onto vg, meant to hold the kick out of the pump interval, made the change worse: 12.9% with 0.6 fF and 17.4% with 1.2 fF. The row stays open until the kick on vg itself is reduced in the conveyor or the reset.
