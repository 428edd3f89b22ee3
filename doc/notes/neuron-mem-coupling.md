# Kicks on mem from the neuron's channel

With mem on a 19 um track beside rstn, the extracted nc_neuron coupled 2.44 fF from rstn onto mem. rstn rises at each release of the reset, and on the 249 fF membrane that kick is about 12 mV, which the 125 nA ramp takes more than 20 ns to cover. The lost time at 125 nA then depended on which net lay beside mem rather than on the detector (lost_change at tt was 2.64 ns with `signoff sim signoff/dabra.toml neuron --corner tt` on commit 7df52bf).

Fix: mem may not lie on a track next to any net that switches (rst, rstn, trip, fbs, l1, q, qb, sense, det). Its coupling to rstn fell to 0.17 fF and its total to 3.4 fF. The same care holds for every line that nc_neuron shares with other blocks, so vbp was later moved out of the channel when it was found beside done (neuron-layout.md).
