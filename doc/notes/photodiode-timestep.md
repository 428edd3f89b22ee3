# Timestep too small at the photodiode

Long core transients stopped with "timestep too small" blamed on the photodiode's area diode (darea of dantenna), always at a membrane detection edge. Gear with reltol=1e-4 failed between 2 and 16 us. Trapezoidal integration went further, and chgtol=1e-13 with xmu=0.3 (damped trapezoidal) ran a whole 63 us conversion at tt. The options are set in every core deck.
