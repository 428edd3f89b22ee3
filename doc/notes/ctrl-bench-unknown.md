# Unknown-output check in Icarus

The first run of the reset testbench counted 876 unknown outputs while code and valid printed as known values. Icarus 13 returned 1 from $isunknown on the concatenation {code, valid} for known values, in the scoreboard's always block and in a small test whose $display also printed ^{code, valid}. Alone in a $display it returned 0. The scoreboard now finds an x or z through the reduction (^value) === 1'bx, which gave 0 or 1 on known values and x on a value with an x bit in the same small test.
