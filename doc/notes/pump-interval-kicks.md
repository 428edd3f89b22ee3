# Pump interval lengthened by kicks on ramp and vloc

Seen: with the reworked one-shot the drawn T_p in the pump bench read 58.6 ns at tt, and after a change to the trim selection row alone (no device of the one-shot moved) it read 71.1 ns with the same starving device, against 23.5 ns on the schematic (`signoff sim signoff/dabra.toml pump --corner tt --samples 0`, and the same with `--schematic`).

Cause: two couplings that the wiring totals do not show. The rising edge of run coupled about 0.5 fF of wiring onto the ramp while the clamp xrcl released it, so the ramp started about 65 mV above vdda (ngspice on a copy of the pump cell bench) and fell that much further before the trip. The larger one was the local line. The Metal4 drop of the vloc capacitor crossed the channel of the one-shot, and the shift of the selection row put it beside sense (0.51 fF) instead of senseb (0.46 fF). The edge of sense at each reset then pulled vloc down, and the starving current, which follows vloc exponentially, stayed low for most of the interval.

Fix: the vloc capacitor now lies right of the rows and drops into the channel of the long devices, so vloc passes no switched net (its largest coupling is 0.56 fF to rn). ramp and vloc keep two empty Metal4 columns from other links, and the ramp pins of xrsa and xrcl sit on the side of the device away from the run gate. The remaining kick of run on the ramp is part of the drawn interval, and the starving device xrsc was widened from 3u to 4.2u to bring T_p to 46.98 ns at tt (same command).
