# Uneven gain steps from shared plate buses

The first layout gave each gain bit one switch with 2^k fingers, one hold and one well, and joined the units of a bit with a Metal3 bus that ran the length of the array. On its extracted netlist the gain steps ranged from 1.1% to 8.9% of the total at tt, against 3.5% to 7% on the schematic (`signoff run signoff/nc_membrane.toml`, step_min_pct and step_max_pct of the membrane bench).

The bus, the well and the hold of a bit added about 6 fF to that bit whatever its weight, and adjacent buses coupled mem to the one-unit plate by 19 fF, so the four bits were no longer in the ratio 1, 2, 4, 8. Because the span of 2 and the step window leave almost no room, a fraction of a femtofarad that is not proportional to the weight moves a step out of the window.

Each gain unit now has its own plate, with its switch and well tap directly under it and its hold further down the same column. A plate never leaves its column, and every unit carries the same wiring, so C(g) stays linear in g. Only mem and the static decode lines run along the array.
