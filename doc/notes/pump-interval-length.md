# Pump interval length

A copy finger carries 78% of the current of a common-gate finger at every corner, because its drain sits at about 0.75 V, one subthreshold gate drop below vdda, while the common-gate drain follows mem near 1.1 V, and the short channel's drain-induced barrier lowering sets the rest (single fingers at vg = 0.5 V and pd = 0.19 V). With T_p at 32 ns tau_p therefore ran from 3.4 to 7.0 ns at tt, short of the lost time. T_p is set near 43 ns instead, which puts tau_p at 4.4 to 9.0 ns at tt.

The trip level is the source-gate drop of a PMOS with the w/l of a vbp unit, which is 19% higher at slow and 24% lower at fast than at tt. T_p is therefore 55 ns at slow and 32 ns at fast. tau_p moves less than T_p across corners (4.8 to 9.4 ns at slow, 3.8 to 7.8 ns at fast) because the copy share and the reset kick also change with the corner. A load from a short NMOS, meant to move the trip level against the PMOS threshold, changed nothing, and a ramp without its cap_cmim widened the spread to +31% at slow.
