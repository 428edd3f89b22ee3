# Conveyor phase margin at 1 uA

With the 4.6 pF photodiode on pd, the regulated-cascode loop crossed at about 8 MHz at 1 uA, and the booster node's pole sat close to it. The best plain sizing gave 31 to 47 degrees over the corners, and a booster gain low enough for 55 degrees moved pd by about 11 mV between 10 nA and 1 uA.

Cause: the margin needs the booster's transconductance over the capacitance on vg to be large against the loop gain squared, while the pd_node row needs a high gain. Sixty-four unit fingers of 0.3 um put about 18 fF on vg.

Fix: the unit finger was cut to w=0.15u (about 9 fF on vg for all 64), and a lag network (rppd of about 450 kohm in series with 0.39 pF of cap_cmim) was placed from vg to vssa. The booster keeps its DC gain of 28 to 45 for pd, and above about 1 MHz its gain falls to gm times the resistor, about 13. The stability bench then gave 56.6 degrees at tt (run of `signoff sim signoff/dabra.toml stability --corner tt`). The planted fault lag_network_open disconnects this network and brings the margin back to 26 degrees.
