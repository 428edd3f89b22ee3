# Pump supply above 0.3 uA at tt and fast

The pump's supply, metered at its ground with code 4 at 875 nA and scaled to 12.75 MHz, is 0.33 uA at tt, 0.29 uA at slow and 0.45 uA at fast against 0.3 uA (pump bench). It counts the one-shot and the steering drive together. About 57 nA is static, in the local line and the steered ramp current, which must stay on to keep vloc still. Most of the rest is the crowbar current of the trip's inverter and of the gate after it while sense rises slowly, because the load current at the trip is only 25 nA. In a copy of the cell with each group on its own supply, a 2 um long pull-up in that inverter took the charge per pulse at tt from 29 to 25 fC, and moving the long device off sense into series with a short pull-up took it to 23 fC, before the 1 fF wire loads on sense and senseb and the softer feedback pull-up were added. A 4 um pull-up and a four times larger trip load each raised it.
