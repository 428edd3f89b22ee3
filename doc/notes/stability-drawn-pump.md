# Loop gain at 10 nA with the drawn pump

The stability bench at slow fails to find a unity-gain crossing at 10 nA once the pump is drawn (`signoff sim signoff/dabra.toml stability --corner slow --samples 0`). The loop gain at 1 kHz is -17.7 dB at 10 nA and 1.8 dB at 100 nA with the first drawn pump (copies of 7 to 14 units), and -49.9 dB and -5.6 dB with copies of 5 to 19 units, against 31.8 dB and 3.0 dB with the schematic pump (`--schematic`). At 1 uA the drawn pump gives 20.7 dB and 80.3 degrees.

The operating points agree within a few millivolts on pd, vg, the copy drains and the steering gates, and the extracted netlist holds only the drawn devices and wiring capacitors, so the cause is not found yet. The loss grows with the copy width, so the copies' drains or the wiring between vg, pd and the copy drains are the place to look. The stability row at slow stays open until then.
