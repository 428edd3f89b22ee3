* dabra_core
.subckt dabra_core pd spike iref trim0 trim1 trim2 gain0 gain1 gain2 gain3 vdda vssa
xbias iref vbn vcn vbp vcp vdda vssa nc_bias
xconv pd mem vg vbp vcp vdda vssa nc_conveyor
xmem mem gain0 gain1 gain2 gain3 vdda vssa nc_membrane
xneuron mem rst spike vbn vcn vbp vcp vdda vssa nc_neuron
xreset mem spike rst vbn vbp vdda vssa nc_reset
xpump pd vg mem rst trim0 trim1 trim2 vbn vbp vdda vssa nc_pump

* estimated wire loads
* membrane route between the cells; the wiring inside the drawn cells is in their layouts
cwmem mem vssa 5f
* gate line from the conveyor to the pump; the pump's own wiring is in its layout
cwvg vg vssa 2f
* photodiode route from the pad ring
cwpd pd vssa 20f
* spike to the counter and reset
cwspike spike vssa 5f
cwrst rst vssa 5f
* bias lines spanning the core
cwvbn vbn vssa 10f
cwvcn vcn vssa 10f
cwvbp vbp vdda 10f
cwvcp vcp vdda 10f
.ends
