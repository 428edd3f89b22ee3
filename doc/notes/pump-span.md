# Pump span on the drawn cells

With every cell drawn and extracted, the untrimmed fit at slow (gain 8, pump 4) left a residual of 7.47 ns, which needed pump code 12 of 0 to 7 (`signoff sim signoff/dabra.toml midpoint --corner slow --samples 0`). The drawn neuron and reset add 2 to 7 ns of lost time at slow (see the note on the neuron layout), while tt and fast needed codes 4 and 6. With T_p/50 for each unit and copies of 7 to 14 units, no T_p holds all three corners with a code to spare, because the lost time at slow is about twice that at tt while T_p at slow is only 1.24 times T_p at tt.

The pump now has a base copy of 5 units and trim copies of 2, 4 and 8 units, so a code steers 5 + 2n units and the span is 5 to 19 units, a ratio of 3.8 against 2. A step of two units leaves at most one unit of residual, about 0.4 ns at tt, which bends the codes by about 0.15 LSB at 500 nA. The starving device xrsc is w=3u, so T_p is about 47 ns at tt on the drawn ramp. The copy row is 19 units and one dummy at each end, with the base copy on the centre slot and every other group in pairs about it.

| Pump bench at slow, drawn pump | 7 to 14 units, xrsc 3.6u | 5 to 19 units, xrsc 3u |
|---|---|---|
| tp_ns | 48.42 | 58.69 |
| tau_ns at code 0 and 7 | 6.38, 13.16 | 6.20, 21.07 |
| step_min_ns | 0.667 | 1.153 |
| tau_change_pct | 0.76 | 2.43 |

Both columns are from `signoff sim signoff/dabra.toml pump --corner slow --samples 0`. The wider copies move the proportional part of tau_p by 2.43% between the two halves of the input range at slow, against 2% for pump_ratio.
