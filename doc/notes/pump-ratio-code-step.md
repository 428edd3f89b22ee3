# Pump ratio at slow and the code step of the pump bench

Seen: with the static trim selection, pump_ratio (tau_change_pct) at slow reads 10.77% against 2.28% for the former cell, while tt and fast improved to 1.39% and 1.35% (`signoff sim signoff/dabra.toml pump --corner CORNER --samples 0`).

Cause: the pump bench steps the trim code at 0.6 of a period after a period starts, which at 875 nA (period 89.6 ns) is 48.6 ns after the fall of rst. At slow T_p is longer than that (61 ns), so the step to code c+1 falls inside the last pump interval of the window that is measured for code c. In the former cell the new copy then simply joined mem for the rest of the interval through its own steering pair and dummy. With static selection, the new copy's drain joins db while db feeds mem, and the charge that moves at the join (the gate edges of trim0 and trimb0 and the level of d0, which sits on the dump at a lower current density than db) is taken from mem. The charge at 875 nA is therefore too small, and so is the proportional part between 500 and 875 nA (13.02 ns against 14.50 ns between 125 and 500 nA). In operation the trim code is static, so this error appears only in the bench.

Check: in a copy of the bench with every code step at 0.9 of a period, after the last interval has ended, ngspice gives these changes of the proportional part at code 4:

| Cell | tt | slow |
|---|---|---|
| former cell | | 6.18% |
| this cell | 0.27% | 4.12% |

The former cell's 2.28% at slow thus hid a larger change, because its new copy added charge at 875 nA. The step of the bench must fall outside the pump interval at every corner before pump_ratio at slow reads the cell alone. The row stays unmet at slow.

Fix of the bench: each code now holds for three periods, the step comes during the reset at the start of the first, and only the last two periods are measured, so the charge moved by the step and its disturbance of vg and pd fall outside the measurement. A first try with the step at 0.9 of a period, still inside the measured window, read 0.09%, 4.37% and 4.73% at tt, slow and fast, because the disturbance of the step ran into the next window. With the step in the reset, `signoff sim signoff/dabra.toml pump --corner CORNER --samples 0` gives:

| Figure | tt | slow | fast |
|---|---|---|---|
| tau_change_pct | 1.40 | 4.66 | 1.86 |
| tau_ns code 0, 4, 7 | 4.41, 11.10, 15.46 | 5.66, 13.84, 19.31 | 3.27, 8.41, 11.74 |
| step_min_ns | 1.11 | 1.42 | 0.87 |
| oneshot_ua | 0.61 | 0.46 | 0.81 |

The pump_ratio row is met at tt and fast and missed at slow, where the proportional part between 125 and 500 nA (14.50 ns) is above that between 500 and 875 nA (13.84 ns) with the cell alone.
