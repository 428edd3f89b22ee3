# Full scale and midpoint at slow after the gain trim

In the clean-clone run of commit 663670b the slow part read 238.0 at 1 uA against the 236 ceiling, and its midpoint error was 1.03 LSB. A midpoint run at slow (`signoff sim signoff/dabra.toml midpoint --corner slow --samples 0`) showed the cause. The untrimmed fit (gain 8, pump 4) gave 115.6 fC and a residual of 1.2 ns, so the search chose gain 3 and pump 5. The confirming fit at those codes gave 87.0 fC, as the drawn ratios predict, but a residual of -2.49 ns instead of about zero. The smaller membrane falls faster, and at slow the detection delay still follows the slope (see the note on the lost time of the third neuron cut), so the lost time was 3.7 ns shorter at gain 3. The pump then returned too much, which shortened the period at 1 uA to a code of 238.0 and bent the code against the input by 0.97 LSB at 500 nA.

The pump code is now revised from the confirming fit when its residual is beyond half a pump step, so that another code lies nearer zero, and beyond 1 ns, and a third fit confirms the revised codes. A smaller residual keeps the code, because the residual of a fit has been seen to move by about 1 ns between fits of the same part. The first threshold was 1.5 steps of the one-unit pump. With the two-unit pump the tt part of the drawn core kept code 3 with -1.55 ns of residual and 1.85 ns steps, and its midpoint error was 0.58 LSB (`signoff sim signoff/dabra.toml midpoint --corner tt --samples 0`), so the threshold became the one above. The gain code is also aimed at the middle of the 220 to 236 window rather than just under its ceiling, because one gain unit moves the 1 uA code by about 5% (11 codes), which leaves about 2 codes on either side for the estimate's error.

| Slow part | Before | After |
|---|---|---|
| Gain code, pump code | 3, 5 | 3, 3 |
| Residual after trim | -2.49 ns | 0.19 ns |
| Code at 1 uA | 238.0 | 230.9 |
| Midpoint error | 0.97 LSB | 0.07 LSB |
| CPU of the bench | 297 s | 536 s |

Both columns are from `signoff sim signoff/dabra.toml midpoint --corner slow --samples 0`, before and after the revision.
