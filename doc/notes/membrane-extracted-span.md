# Span and steps of the drawn membrane

The membrane is sized on its extracted netlist, because the wiring puts about 27 fF on mem that the schematic does not hold. Every gain unit is a 2.05 um cap_cmim with a vdda guard of TopMetal1 on each side, and the fixed part is seven 2.08 um caps, three at each end of the row and one to the right of the one-unit bit. On the extracted netlist at tt the cell has 79.8 fF at code 0 and 223.4 fF at code 15, a span of 2.065 with 55 fF added, and steps of 3.51% to 6.98%.

## Coupling between top plates

The first drawn membrane put about 35 fF more on mem than its schematic and reached a span of only 1.94 with a smallest step of 3.16%. Part of that came from the top plates of neighbouring units, which coupled by about 0.5 fF, so a unit lost that coupling when its neighbour was switched in and the bits came out short of binary. The guards cut this coupling to 0.05 fF between neighbouring plates on the extracted netlist. The rest does not pass through TopMetal1. A trial with a vdda screen of Metal2 under every guard brought it only to 0.04 fF and made the one-unit bit differ more from the others, so it was dropped.

What remains still matters for the one-unit bit. Its increment sets both the first step (from code 0) and the last step (from code 14), and a unit beside another gain unit gains 0.05 fF per neighbour at code 0 and loses as much at code 14, where every other bit is in. With the one-unit bit between two such neighbours, the first and last steps could not both lie in the window. That unit therefore stands between two fixed caps, so its neighbours never switch. All decode buses run the full length of the gain units, so that every plate riser crosses the same lines.

## Remaining unevenness

The one-unit bit still differs from the other units, because its neighbours are fixed caps rather than switch columns. On the extracted netlist it adds 9.43 fF at tt where a unit of the other bits adds about 9.6 fF, which leaves the bits about 2 fF in excess of 14 times the one-unit bit. The first step falls below 7% only for a code-0 total above 134.4 fF and the last step stays above 3.5% only below 135.3 fF. The total is 134.8 fF with fixed caps of 2.08 um. A change of 10 nm in their side moves it by about 0.45 fF, and a side must be a multiple of 10 nm to keep the cap centres on the 5 nm grid.

## Schematic and extracted netlist

The schematic gives 53.3 fF at code 0 and 167.6 fF at code 15 at tt (`signoff sim signoff/dabra.toml membrane --corner tt`), against 79.8 fF and 223.4 fF extracted, so it misses the extracted code-0 figure by 26.5 fF. The extracted netlist adds 27.1 fF of wiring on mem: 8.6 fF to vssa, 7.9 fF to the on lines, whose gate risers cross the mem bus at every switch, 6.4 fF to the released plates and 4.2 fF to vdda. LVS compares every cap to 1%, so the schematic cannot carry this difference in its own devices. A shorter mem bus, and gate risers that stay clear of it, would narrow the gap.

## Corners

The figures of the table come from `signoff run signoff/nc_membrane.toml -j 2`. The 55 fF outside the cell do not follow the cap_cmim corner, while the cell's own capacitance moves by about 6%. The ratio of the code-0 total to the unit therefore moves out of the step window at both extremes.

| Corner | C(0) | C(15) | Span | Smallest step | Largest step |
|---|---|---|---|---|---|
| tt | 79.8 fF | 223.4 fF | 2.065 | 3.51% | 6.98% |
| slow | 84.5 fF | 236.8 fF | 2.093 | 3.56% | 7.15% |
| fast | 75.4 fF | 210.1 fF | 2.032 | 3.44% | 6.78% |

Even with exactly binary bits, the window allows the ratio of the code-0 total to the unit to move by only 2% (14.29 to 14.57), while the corners move it from 14.29 at tt to 13.99 at slow and 14.76 at fast. A window that holds at every corner therefore needs part of the outside capacitance to follow the cap corner.
