# Timestep too small at the pump's trip

The pump bench stopped with "timestep too small" in its 875 nA run, at 138 ns at tt and at 3.35 us at fast, with the photodiode named as the troubled device. Every stop fell at the onset of the pump's trip, when sense, senseb and the pull-up between them start to regenerate. With 0.5 fF of wiring on sense and senseb the bench ran clean at tt, slow and fast. Once the inverter's long pull-up was moved off sense into a series device, the tt run stopped again at the trip at 4.75 us, and with 1 fF on each node the run at tt and 0 C (`signoff sim signoff/dabra.toml pump --corner tt --at temp=0,70`) stopped at 1.62 us, again at the trip.

Fix: the feedback pull-up is 0.5 um long instead of 0.13 um, so the trip regenerates more gently, and sense and senseb keep 1 fF of wire load each. The bench then ran clean at tt, slow and fast and at 0 C and 70 C, with no step limit tightened. The failing decks passed after almost any small change to the circuit (removing the photodiode's transit time, a slower inverter after the trip), so the stiffness of the regeneration is the likely cause but not a proven one, and the crossings should stay in the runs that check this cell.
