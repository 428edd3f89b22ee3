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
* the longer channel takes out most of the drain-voltage error against the reference diode
xmp1 vbp vbn vssa vssa sg13_lv_nmos w=1u l=4u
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
