from dabra.pulses import code, pulse_times, pulses_between, read_waveform, shortest_spacing
from dabra.trimfit import TrimFit, choose_gain, choose_pump, fit_trim

__all__ = [
    "TrimFit",
    "choose_gain",
    "choose_pump",
    "code",
    "fit_trim",
    "pulse_times",
    "pulses_between",
    "read_waveform",
    "shortest_spacing",
]
