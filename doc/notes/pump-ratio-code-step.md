# Pump ratio at slow and the code step of the pump bench

Seen: with the static trim selection, pump_ratio (tau_change_pct) at slow reads 10.77% against 2.28% for the former cell, while tt and fast improved to 1.39% and 1.35% (`signoff sim signoff/dabra.toml pump --corner CORNER --samples 0`).

Cause: the pump bench steps the trim code at 0.6 of a period after a period starts, which at 875 nA (period 89.6 ns) is 48.6 ns after the fall of rst. At slow T_p is longer than that (61 ns), so the step to code c+1 falls inside the last pump interval of the window that is measured for code c. In the former cell the new copy then simply joined mem for the rest of the interval through its own steering pair and dummy. With static selection, the new copy's drain joins db while db feeds mem, and the charge that moves at the join (the gate edges of trim0 and trimb0 and the level of d0, which sits on the dump at a lower current density than db) is taken from mem. The charge at 875 nA is therefore too small, and so is the proportional part between 500 and 875 nA (13.02 ns against 14.50 ns between 125 and 500 nA). In operation the trim code is static, so this error appears only in the bench.

Check: in a copy of the bench with every code step at 0.9 of a period, after the last interval has ended, ngspice gives these changes of the proportional part at code 4:

| Cell | tt | slow |
|---|---|---|
| former cell | | 6.18% |
| this cell | 0.27% | 4.12% |

The former cell's 2.28% at slow thus hid a larger change, because its new copy added charge at 875 nA. The step of the bench must fall outside the pump interval at every corner before pump_ratio at slow reads the cell alone. The row stays unmet at slow.
