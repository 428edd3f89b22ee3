# Threshold window and membrane headroom

With the threshold device at w=4u l=1u against sixteen sink units the static trip was 358 mV at tt, 424 mV at slow and 276 mV at fast, below the 0.3 V floor at fast. At w=2u it was 453 mV at slow, over the 0.45 V ceiling, and the membrane fell to 0.578 V at slow, below vdda - 0.5 V (`signoff sim signoff/dabra.toml neuron --corner slow` and `--corner fast`). The corner spread of the trip is about 145 mV against a window of 150 mV, and the trip moves about 43 mV for each factor e of the device width. The device is w=2.3u l=1u, which gives 446 mV at slow with the membrane at 0.585 V, and 302 mV at fast. Both margins are a few mV, so a change of the sink or the bias lines needs these two figures checked again.
