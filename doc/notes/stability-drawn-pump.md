# Loop gain at 10 nA with the drawn pump

Seen: the stability bench at slow found no unity-gain crossing at 10 nA once the pump was drawn (`signoff sim signoff/dabra.toml stability --corner slow --samples 0`). The loop gain at 1 kHz read -17.7 dB with the first drawn pump and -49.9 dB with copies of 5 to 19 units, against 31.8 dB with the schematic cells (`--schematic`), while the operating points agreed within a few millivolts.

Cause: the ac matrix, not the circuit. At slow and 0 C the drawn membrane and pump hold nodes whose only path to ground is an off switch, about 1e-20 S, and the solution of the ac system at those conductances is unreliable. Printed at 1 Hz, 10 nA, the small-signal gain from vg to pd was -83 dB with the drawn cells and -1.3 dB on the schematic, and the copy drains moved with vg as if pd were held. Taking the wiring capacitors out of the drawn pump still gave -15.8 dB, and putting the schematic pump beside the drawn membrane gave -16.1 dB, so no one device or capacitor was the cause. With `.option rshunt=1e12` (0.25 pA on pd at 10 nA) the drawn cells gave 31.8 dB, and 1e9 ohm gave 31.5 dB. The schematic figures were hit too: without the shunt its 1 uA loop gain read 2.0 dB with 149.7 degrees; with it 33.0 dB and 47.3 degrees.

Fix: benches/stability.sp carries the same rshunt as the core decks. With it the drawn pump's wiring on vg left 43.0 degrees at slow, 1 uA (schematic 47.3), so the lag resistor of nc_conveyor was cut from l=865u to 680u. Margins then, drawn cells extracted, `signoff sim signoff/dabra.toml stability --corner C --samples 0`:

| rz length | slow 10n / 100n / 1u | tt 10n / 100n / 1u | fast 10n / 100n / 1u |
|---|---|---|---|
| 865u | 54.0 / 61.9 / 43.0 | 59.7 / 58.2 / 50.4 | 75.5 / 54.9 / 59.2 |
| 760u | 52.8 / 60.4 / 46.9 | 59.1 / 55.8 / 54.4 | 75.6 / 52.7 / 62.3 |
| 680u | 51.8 / 58.5 / 50.4 | 58.7 / 53.6 / 57.8 | 75.7 / 50.9 / 64.4 |
| 600u | 50.8 / 56.1 / 54.4 | 58.4 / 51.0 / 61.3 | 75.8 / 48.9 / 65.8 |

680u was taken: its worst is 50.4 degrees (slow, 1 uA). The planted fault lag_network_open then gives 21.2 degrees at tt.
