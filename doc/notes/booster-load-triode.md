# Booster current short of 1 uA

The booster load delivered 0.66 uA instead of 1 uA. Cause: a narrow cascode (0.3u/1u) on vcp under twenty vbp units pushed the load device into triode. Fix: a cascode whose W/L matches the twenty units (1.3u/0.13u), which brings the booster to 0.84 to 1.02 uA over the corners.

A first booster of 2u/0.5u also put pd at 0.255 to 0.33 V at tt and slow, above the plan's window. An 8u/2u booster centres pd between 0.12 and 0.24 V over the corners.
