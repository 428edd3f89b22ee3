# Membrane switch leakage

With every gain unit switched out and mem 0.5 V below vdda, the drawn membrane leaks 2.03 nA into mem at the fast corner (ff, 70 C, 1.32 V), 40 pA at tt and 0.93 pA at slow (`signoff run signoff/nc_membrane.toml -j 2`, leak_pa). One LSB is 3.9 nA, so the fast leak is an offset current of about half an LSB, which the trim fit takes out with the other offsets.

The leak is the subthreshold current of the off PMOS switches. Their gates sit on vdda and their plate side is held at vdda, so each one conducts at V_SG = 0 with up to 0.5 V across it. No gate level inside the rails turns them further off. An NMOS switch blocks well (about 0.3 pA for a minimum device at the fast corner, with mem as its source) but cannot pass mem up to vdda after the reset.

The leak therefore follows the total switch width, and the width is set by the R_on C of a unit at the slow corner, where a switch passes mem at vdda - 0.5 V with only that much gate drive. A unit that lags mem by a constant time only adds a constant lost time, which the pump trim takes out, so R_on C may reach about 1 ns there. Each switch is 0.3 um wide at L = 0.3 um, which gives 0.85 ns at slow (tau_ns) on a unit of about 10 fF.

| Switch per unit | Unit | tau_ns at slow | leak_pa at fast |
|---|---|---|---|
| 1 um, L = 0.3 um | 14.4 fF | 0.40 ns | 4030 |
| 0.3 um, L = 0.3 um | 9.4 to 9.6 fF | 0.85 ns | 2030 |

The narrow switch leaks more per um than the wide one (about 0.45 nA per um of width against 0.27 nA at the fast corner), so three tenths of the width give only half of the leak. Lengthening the channel from 0.13 um to 0.3 um cuts the leakage per um by a factor of five at nearly the same on-resistance (reverse short-channel effect in the lv PMOS), and beyond 0.4 um the product of leakage and R_on falls by less than a fifth while the gate area adds to the unit. A wider and longer switch, which would avoid the narrow-width excess, has not been tried on the extracted netlist. Holding a released plate at a level below vdda was considered and dropped, because it only moves the leak to the top of the mem swing and leaves the plate charge undefined.
