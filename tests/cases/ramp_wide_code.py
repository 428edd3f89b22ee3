"""Writes ramp_wide_code.txt: an ideal 8-bit ramp in which code 100 is 1.5 LSB wide and code 101 0.5 LSB.

The inputs step by a quarter LSB, half-way between the transitions, so an estimator that places each
transition at the first input of its code reads DNL +0.5 and -0.5 LSB at codes 100 and 101, INL 0.5 LSB
at the transition into 101, and zero elsewhere.
"""
from pathlib import Path

import numpy as np

LSB = 1e-6 / 255
WINDOW = 20e-6

inputs = (np.arange(1000) * 0.25 + 0.125) * LSB
transitions = (np.arange(1, 256) - 0.5) * LSB
transitions[100] = 101.0 * LSB
codes = np.searchsorted(transitions, inputs, side="right")
rows = [f"{index * WINDOW:.6e} {current:.6e} {code}" for index, (current, code) in enumerate(zip(inputs, codes))]
(Path(__file__).with_name("ramp_wide_code.txt")).write_text("\n".join(rows) + "\n")
