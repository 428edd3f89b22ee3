# Pump layout script failures

These failures of layout/pump.py were met while the pump was compacted. Each was caught by `signoff run signoff/nc_pump.toml` or by `make layout`.

An LVS short of vdda and vssa followed the first Metal1 rails. A vdda rail above an NMOS row, which had no tap of its own, rose at the left end of the row on the same column as the riser of the row's first tap (vssa). Every rail is now under its row and rises through the first tap on its own net, and the rails above the rows were dropped.

An LVS short of trim1 and trim2 followed an attempt to face the one-shot's PMOS row down into the channel of its NMOS row. Risers from both rows met on the same column wherever a track from above lay below a track from below. The shared channel was dropped. The static nets of the steering pair do drop into the channel below their row, and the track assignment now keeps any riser from above ending above every riser from below that it passes on the same column.

The assignment then stopped with no track for rn, because rn and vdda both had risers from above and from below on neighbouring columns, which asks each to lie above the other. rn and sld now rise only, and nets with risers from below are placed first.

Taps of 0.5 um made the DRC fail, so the taps stay at their former size (ntap1 1u by 0.78u, ptap1 0.78u square).
