* nc_bias
.subckt nc_bias iref vbn vcn vbp vcp vdda vssa

* reference diode, two 50 nA units
* iref holds 2 pF, so the ripple that the bench reference couples through its 1 pF is divided by three
xmr1 iref iref vssa vssa sg13_lv_nmos w=1u l=2u
xmr2 iref iref vssa vssa sg13_lv_nmos w=1u l=2u
xcin iref vssa cap_cmim w=36u l=36u

* gate line filter, about 100 ns
xrf iref vbn vssa rppd w=0.5u l=190u
xcf vbn vssa cap_cmim w=26u l=26u

* pmos gate line
* no cascode, so that vcn, which this line feeds, can never hold it off
* its drain sits a gate drop below vdda, so the line follows vdda through its output conductance,
* and every threshold and one-shot fed from it with the line: 16 um of channel cut that from 8.9%
* to 5.7% between 1.08 and 1.32 V (l=4u before), at the same 55 nA
xmp1 vbp vbn vssa vssa sg13_lv_nmos w=2.2u l=16u
xmp2 vbp vbp vdda vdda sg13_lv_pmos w=1u l=2u

* nmos cascode line, weak diode lifts vcn about 0.15 V over vbn
xmc1 vcn vbp vdda vdda sg13_lv_pmos w=1u l=2u
xmc2 vcn vcn vssa vssa sg13_lv_nmos w=0.15u l=10u

* pmos cascode line
xmq1 vcp vbn vssa vssa sg13_lv_nmos w=1u l=3u
xmq2 vcp vcp vdda vdda sg13_lv_pmos w=0.15u l=10u

* line decoupling, small enough to settle in about 1 us
xcbp vbp vdda cap_cmim w=7u l=7u
xccp vcp vdda cap_cmim w=7u l=7u
xccn vcn vssa cap_cmim w=7u l=7u
.ends
