from dabra.pulses import code, pulse_times, pulses_between, read_waveform, shortest_spacing
from dabra.trimfit import TrimFit, best_code, fit_trim

__all__ = [
    "TrimFit",
    "best_code",
    "code",
    "fit_trim",
    "pulse_times",
    "pulses_between",
    "read_waveform",
    "shortest_spacing",
]
