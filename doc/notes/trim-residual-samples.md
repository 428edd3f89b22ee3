# Pump codes of the mismatch samples

In the clean-clone run of commit 0b7dcac, five of the ten mismatch samples ended on pump code 0, and samples 3 and 4 did so with a residual of +2.8 and +3.2 ns, which calls for a higher code, not the lowest. Sample 4 shows how (midpoint bench, tt_sample_4). Its untrimmed fit gave -1.15 ns at code 4 with steps of 2.06 ns, so the search took code 3 with gain 3. The revision then took code 0, which needs a residual of about -6 ns in the confirming fit at those codes (that fit prints no figures of its own), and the third fit at code 0 gave +3.18 ns. Between codes 3 and 0 the residual moved by about 9.4 ns, where three steps are 6.2 ns.

The residual of one fit is therefore not reliable to better than a few nanoseconds in a mismatch sample. The fit takes the charge, the residual and an offset current from three settled periods, and at 125 nA the residual and the offset trade against each other, so a small error in the 125 nA period moves the residual by nanoseconds. The later levels settle for 0.5 us and the first for 1 us.

Not mended yet. A fit that holds the offset from a fourth level, or that takes the residual from the two upper currents only, would be the next thing to try.
