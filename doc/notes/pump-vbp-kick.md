# Pump one-shot moving vg through vbp

With the pump's ramp source and trip load on vbp, the proportional part of the pump charge at code 4 changed by 79% between 125-500 nA and 500-875 nA (ngspice on a copy of the pump bench, tt). At each reset vbp fell by 4.5 mV, and vg rose from 464 to 495 mV during the pump interval and fell below its idle level after it. Cause: the ramp source left saturation when its switch opened and closed, and the charge of its channel went onto vbp. vbp also sets the booster load of the conveyor, so a few millivolts on it steer vg for tens of nanoseconds.

Fix: the one-shot now runs from a local NMOS line (vloc), fed by a quarter of a vbp unit into a diode, and the ramp current is steered between the ramp and vdda rather than switched, so the ramp source stays saturated. vbp sees only a static gate.
