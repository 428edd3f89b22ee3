# Timestep too small in core transients

Long core transients stopped with "timestep too small", blamed on the photodiode's area diode (darea of dantenna) or on vdda, always at a membrane detection edge. A plain 4.6 pF capacitor in place of the photodiode failed in the same way, so the diode is not the cause. With the pump removed a 30 us run passed, but with the pump one-shot disabled it still failed at 1 uA, so no single block was found. Gear and trapezoidal integration, chgtol, xmu, itl4, KLU and rshunt were tried on 30 to 63 us runs at tt and none ran reliably with a 1 ns step limit. A 0.25 ns limit passed.

Fix in the first cut: the command benches run each deck with a 1 ns step limit and, after a timestep failure, again with 0.25 ns and then 0.1 ns, and say so on their error output. At fast the start-up deck failed at every limit, so the startup row stays open there. The cause must still be found, because the retries cost three to five times the CPU of a clean run.

# CPU time

The whole sign-off run took 186 CPU minutes (36 minutes on 8 cores, part of it shared with other runs), against about 100 in the plan. The midpoint bench costs most, at about 7 to 10 CPU minutes for each part (three corners and ten mismatch samples), because the trim search and the four 20 us windows run at about 3 s of CPU for each microsecond of the core, and retries after timestep failures add to that. Nothing has been cut yet.
