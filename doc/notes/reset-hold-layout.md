# Reset hold of the drawn reset

The first regrouping of nc_reset placed the sensor NMOS beside the trip sensor and left the ramp on a 10 um track beside spike and rst. The extracted hold after spike falls was 2.74 ns at tt and 4.45 ns at slow (`signoff sim signoff/nc_reset.toml reset_cell --corner X`), against 0.31 and 0.66 ns on the schematic. The ramp carried 5.5 fF, 2.5 fF of it to spike, which falls at the moment when the source's drain charge must lift the ramp past the sensor's level. With the lift short of that level, the hold runs on the starved current instead.

Fix: the ramp switch, the ramp clamp and the sensor NMOS's gate are placed together, and the trip sensor's PMOS on the other side of the sensor NMOS. The ramp is then 1.7 um long with 2.4 fF, and the hold is 0.60, 1.29 and 0.33 ns at tt, slow and fast (`signoff run signoff/nc_reset.toml`). The ramp and sense nodes must stay this short in any later change, because the lift ends close to the sensor's level and a little more ramp capacitance loses it.
