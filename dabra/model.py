import argparse
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from dabra.converter import (EDGE, FIGURE, FIT_CURRENTS, FIT_PERIODS, ROOT, Levels, Part, Setting, SimulationError,
                             average_between, bench_deck, nearest_gain, nominal_period, report, report_cpu, run_ngspice,
                             search, settle, settled_periods, steady_codes)
from dabra.linearity import TOP_CODE, gain_error, linearity
from dabra.pulses import pulse_times, read_waveforms
from dabra.trimfit import FULL_SCALE, GAIN_CODES, GAIN_NOMINAL, PUMP_CODES, PUMP_NOMINAL, WINDOW, fit_trim

SOURCES = ("rtl/dabra_model.sv", "rtl/dabra_ctrl.sv", "rtl/dabra_model_run.sv")
PICOSECOND = 1e-12
CLOCK = 1e-6
# dabra_model_run releases rst_n at 1 us
RESET_RELEASE = 1e-6
# a window is counted from 22 to 2 clock edges before its code is latched
WINDOW_LEAD = 22 * CLOCK
WINDOW_LAG = 2 * CLOCK
# 16 windows for each 3.9 nA of input
RAMP_WINDOWS = 4096

# the core deck measures two periods at each level, so that its two runs cost about 35 pulses
CORE_PERIODS = 2
# second gain code of the core deck where the trim's first estimate stays near code 8
OTHER_GAIN = 4
# input of the second gain code's measured level
SWING_CURRENT = 500e-9
# first guess of the swing through which a gain unit is charged
SWING_GUESS = 0.4


def compile_model(folder):
    """Icarus image of the model, dabra_ctrl and their testbench, built in folder."""
    image = Path(folder) / "dabra_model_run.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-s", "dabra_model_run", "-o", str(image),
                             *(str(ROOT / source) for source in SOURCES)], capture_output=True, text=True)
    if result.returncode != 0 or not image.is_file():
        raise SimulationError(f"iverilog failed: {(result.stdout + result.stderr).strip()[:400]}")
    return image


def run_model(image, folder, arguments, name):
    """Output lines of one vvp run; a non-zero exit or a fatal message raises."""
    result = subprocess.run(["vvp", "-n", str(image), *arguments], cwd=folder, capture_output=True, text=True)
    (Path(folder) / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout or "dabra_model" in result.stderr:
        raise SimulationError(f"{Path(folder) / name}: vvp failed: {(result.stdout + result.stderr).strip()[-400:]}")
    return result.stdout.splitlines()


def records(lines, kind, fields):
    """Integer fields of the output lines that begin with kind."""
    rows = []
    for line in lines:
        words = line.split()
        if not words or words[0] != kind:
            continue
        if len(words) != fields + 1:
            raise SimulationError(f"unreadable {kind} line: {line!r}")
        try:
            rows.append([int(word) for word in words[1:]])
        except ValueError:
            raise SimulationError(f"unreadable {kind} line: {line!r}") from None
    return np.array(rows, dtype=np.int64).reshape(-1, fields)


def spike_times(lines):
    times = records(lines, "spike", 1)[:, 0] * PICOSECOND
    if times.size and np.any(np.diff(times) <= 0):
        raise SimulationError("spike times do not increase")
    return times


def windows(lines):
    """Start, stop and latched code of each valid window."""
    rows = records(lines, "window", 2)
    latched = rows[:, 0] * PICOSECOND - CLOCK / 2
    return latched - WINDOW_LEAD, latched - WINDOW_LAG, rows[:, 1]


@dataclass
class Blocks:
    """The model's parameters at one corner, in SI units, and the figures they came from."""
    threshold: list
    swing: float
    share: float
    slope: list
    lost: list
    tau: list
    charge_constant: float
    pump_interval: float
    capacitance: float

    def lines(self):
        values = [("share", self.share), ("swing", self.swing), ("charge_constant", self.charge_constant)]
        values += [(f"threshold_{code}", value) for code, value in enumerate(self.threshold)]
        values += [(f"slope_{index}", value) for index, value in enumerate(self.slope)]
        values += [(f"lost_{index}", value) for index, value in enumerate(self.lost)]
        values += [(f"tau_{code}", value) for code, value in enumerate(self.tau)]
        return "".join(f"{name} {value:.9e}\n" for name, value in values)

    def write(self, path):
        Path(path).write_text(self.lines())


def split_period(currents, periods):
    """Charge Q and lost time t of T = Q / I + t, fitted to the periods by least squares.

    The three-term law of the trim fit would read a curvature of the lost time as an offset
    current, which the model does not hold, so the lost time keeps what this fit leaves.
    """
    currents = np.asarray(currents, dtype=float)
    periods = np.asarray(periods, dtype=float)
    if currents.shape != periods.shape or currents.size < 2 or np.any(currents <= 0) or np.any(periods <= 0):
        raise ValueError("two or more positive currents and periods are needed")
    # the charge is solved in fC and the lost time in ns, so the columns are of order one
    matrix = np.column_stack([1e-15 / currents, np.full(currents.size, 1e-9)])
    (charge, lost), *_ = np.linalg.lstsq(matrix / 1e-9, periods / 1e-9, rcond=None)
    return float(charge) * 1e-15, float(lost) * 1e-9


def lost_time(rate, slopes, lost):
    """Lost time at a membrane slope, as the model interpolates it."""
    k = 0 if rate < slopes[1] else 1
    return lost[k] + (lost[k + 1] - lost[k]) * (rate - slopes[k]) / (slopes[k + 1] - slopes[k])


def from_figures(units, core, pump, other=OTHER_GAIN, iterations=8):
    """Model parameters from the gain-unit, core and pump decks.

    units is the drawn membrane's capacitance at each gain code, core the settled periods, membrane
    shares and pump charges per period of the core at pump code 4 (three currents at gain code 8,
    then 500 nA at gain code other), and pump the figures of the pump deck.

    The pump's charge at code 4 is fitted as tau I_m + q0 on the core's own membrane, and the other
    codes add the steps of tau_p from the pump deck. Each period with the pump's charge added back
    gives the threshold charge and the lost time. The swing that a gain unit is charged through is
    the change of the threshold charge between the two gain codes over their change of capacitance.
    The lost time at the other code's slope depends on the swing, so the swing is found by iteration.
    """
    share = core["shares"][1]
    membrane_currents = np.array([share * current for current in FIT_CURRENTS])
    charges = np.array(core["pump_charges"][:3])
    # solved in ns and fC, so that the columns are of order one
    (tau, constant), *_ = np.linalg.lstsq(np.column_stack([membrane_currents / 1e-6, np.ones(3)]),
                                          charges / 1e-15, rcond=None)
    tau, constant = float(tau) * 1e-9, float(constant) * 1e-15
    pumped = tau * membrane_currents + constant
    periods = np.array(core["periods"][:3]) + pumped / membrane_currents
    charge, _ = split_period(membrane_currents, periods)
    if not charge > 0:
        raise SimulationError(f"threshold charge {charge:.3g} C is not positive")
    lost = list(periods - charge / membrane_currents)

    step = units[other] - units[GAIN_NOMINAL]
    current = share * SWING_CURRENT
    swing = SWING_GUESS
    for _ in range(iterations):
        slopes = list(membrane_currents * swing / charge)
        charge_other = charge + swing * step
        rate = current * swing / charge_other
        charge_other = current * (core["periods"][3] - lost_time(rate, slopes, lost)) + tau * current + constant
        swing = (charge_other - charge) / step
    if not swing > 0:
        raise SimulationError(f"the swing of a gain unit, {swing:.3g} V, is not positive")

    threshold = [charge + swing * (units[code] - units[GAIN_NOMINAL]) for code in GAIN_CODES]
    steps = [pump[f"tau_ns_code{code}"] - pump[f"tau_ns_code{PUMP_NOMINAL}"] for code in PUMP_CODES]
    return Blocks(threshold=threshold, swing=swing, share=share, slope=list(membrane_currents * swing / charge),
                  lost=lost, tau=[tau + step * 1e-9 for step in steps], charge_constant=constant,
                  pump_interval=pump["tp_ns"] * 1e-9, capacitance=charge / swing)


def parse_figures(output, names):
    """Named figures of a deck's output; a missing one raises."""
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"the deck printed no {', '.join(missing)}")
    return found


def gain_units(part):
    """Capacitance of the drawn membrane at each gain code."""
    folder = part.new_folder()
    output = run_ngspice(folder, bench_deck(part, "gain_units"), "gain_units")
    figures = parse_figures(output, [f"cap_code{code}" for code in GAIN_CODES])
    return [figures[f"cap_code{code}"] for code in GAIN_CODES]


def pump_block(part):
    folder = part.new_folder()
    output = run_ngspice(folder, bench_deck(part, "pump"), "pump")
    return parse_figures(output, ["tp_ns", "charge_const_fc", *(f"tau_ns_code{code}" for code in PUMP_CODES)])


def core_figures(time, spike, conveyor, pump, levels, vdd, periods=CORE_PERIODS):
    """Settled periods, membrane shares and pump charges per period at each level.

    The share is the conveyor's charge into mem over the measured periods against the input's, and
    the pump charge is the pump's charge from mem over the same periods, per period.
    """
    spikes = pulse_times(time, spike, vdd / 2)
    result = {"periods": settled_periods(spikes, levels, periods), "shares": [], "pump_charges": []}
    for index, (current, start, end) in enumerate(zip(levels.currents, levels.starts, levels.ends)):
        inside = spikes[(spikes > start + settle(index)) & (spikes <= end - EDGE)][-(periods + 1):]
        span = inside[-1] - inside[0]
        moved = average_between(time, conveyor, inside[0], inside[-1]) * span
        result["shares"].append(moved / (current * span))
        result["pump_charges"].append(average_between(time, pump, inside[0], inside[-1]) * span / periods)
    return result


def core_blocks(part, gain, currents):
    """The core at pump code 4 and one gain code, at each current in one stepped transient."""
    lengths = [settle(index) + (CORE_PERIODS + 1.5) * nominal_period(current) for index, current in enumerate(currents)]
    levels = Levels.plan(list(currents), lengths)
    folder = part.new_folder()
    run_ngspice(folder, part.deck("core_blocks", Setting(gain=gain), levels.params()), "core_blocks")
    time, (spike, _, conveyor, pump) = read_waveforms(folder / "core_blocks.txt")
    return core_figures(time, spike, conveyor, pump, levels, part.vdd)


def other_gain(core):
    """Gain code of the core deck's second run: the trim's first estimate from the periods at gain
    code 8, or OTHER_GAIN where that is within a code of 8."""
    fit = fit_trim(list(FIT_CURRENTS), core["periods"])
    estimate = nearest_gain(fit.charge, fit.offset)
    return estimate if abs(estimate - GAIN_NOMINAL) > 1 else OTHER_GAIN


def core_runs(part):
    """The core at gain code 8 at the three fit currents, then at the second gain code at 125 and
    500 nA, whose first level holds the start-up. The 500 nA level gives the charge of the gain units."""
    core = core_blocks(part, GAIN_NOMINAL, FIT_CURRENTS)
    other = other_gain(core)
    second = core_blocks(part, other, [FIT_CURRENTS[0], SWING_CURRENT])
    merged = {name: core[name] + second[name][1:] for name in core}
    return merged, other, second["periods"][0]


@dataclass
class ModelPart(Part):
    """The model in Icarus, with the interface of the transistor part that the trim search uses."""
    parameters: Path = None
    image: Path = None
    pump_interval: float = 0.0
    log: list = field(default_factory=list)

    def new_folder(self):
        self.runs += 1
        folder = self.folder / f"run{self.runs}"
        folder.mkdir(parents=True, exist_ok=True)
        return folder

    def arguments(self, setting):
        return [f"+model_parameters={self.parameters}", f"+gain={setting.gain}", f"+trim={setting.trim}"]

    def levels_run(self, setting, levels, spikes=True):
        folder = self.new_folder()
        path = folder / "levels.txt"
        # each step falls in the middle of the transistor deck's 100 ns edge
        ends = [end - EDGE / 2 for end in levels.ends[:-1]] + [levels.ends[-1]]
        path.write_text("".join(f"{current:.9e} {end:.9e}\n" for current, end in zip(levels.currents, ends)))
        arguments = self.arguments(setting) + [f"+levels={path}"] + ["+spikes"] * spikes
        return run_model(self.image, folder, arguments, "levels")

    def steady(self, setting, currents, period=nominal_period):
        """Settled pulse periods at each current, planned as on the transistors, and the pump interval."""
        lengths = [settle(index) + (FIT_PERIODS + 1.5) * (period if index else nominal_period)(current)
                   for index, current in enumerate(currents)]
        levels = Levels.plan(list(currents), lengths)
        spikes = spike_times(self.levels_run(setting, levels))
        return settled_periods(spikes, levels), self.pump_interval

    def latched(self, setting, current, count=2):
        """Latched codes of dabra_ctrl on a steady input, from the first valid window on."""
        levels = Levels.plan([current], [RESET_RELEASE + (count + 1.5) * WINDOW])
        _, _, codes = windows(self.levels_run(setting, levels, spikes=False))
        if codes.size < count:
            raise SimulationError(f"{codes.size} valid windows at {current:.3g} A, {count} expected")
        return codes[:count]

    def ramp(self, setting, count=RAMP_WINDOWS, top=FULL_SCALE):
        """Window starts, mean inputs and latched codes of a 0 to top ramp over count windows."""
        folder = self.new_folder()
        start, stop = RESET_RELEASE, RESET_RELEASE + count * WINDOW
        arguments = self.arguments(setting) + [f"+ramp_start={start:.9e}", f"+ramp_stop={stop:.9e}",
                                               "+ramp_from=0", f"+ramp_to={top:.9e}",
                                               f"+stop={stop + WINDOW_LEAD + 2 * WINDOW:.9e}"]
        starts, stops, codes = windows(run_model(self.image, folder, arguments, "ramp"))
        keep = (starts >= start) & (stops <= stop + 1e-12)
        starts, stops, codes = starts[keep], stops[keep], codes[keep]
        if starts.size < count - 2:
            raise SimulationError(f"{starts.size} whole windows in the ramp, {count - 2} or more expected")
        inputs = top * ((starts + stops) / 2 - start) / (stop - start)
        return starts, inputs, codes


def write_ramp(path, starts, inputs, codes):
    Path(path).write_text("".join(f"{start:.9e} {current:.9e} {code:d}\n"
                                  for start, current, code in zip(starts, inputs, codes)))


def full_scale_input(inputs, codes, result):
    """Input of the first window that reads the top code, or where the endpoint line reaches it."""
    top = np.flatnonzero(codes == TOP_CODE)
    if top.size:
        return float(inputs[top[0]])
    width = (result.transitions[-1] - result.transitions[0]) / (result.transitions.size - 1)
    return float(result.transitions[0] + (TOP_CODE - 1) * width)


def bench(part):
    # block characterisation
    units = gain_units(part)
    core, other, start_period = core_runs(part)
    pump = pump_block(part)
    blocks = from_figures(units, core, pump, other)
    parameters = part.folder.resolve() / "model_parameters.txt"
    blocks.write(parameters)

    # the trim search of the transistors, on the model
    model_folder = part.folder.resolve() / "model"
    model_folder.mkdir(exist_ok=True)
    model = ModelPart(model_folder, part.header, part.netlist, part.vdd, parameters=parameters,
                      image=compile_model(model_folder), pump_interval=blocks.pump_interval)
    codes, model_steady, figures = search(model)
    for name, value in figures:
        report(name, value)
    trimmed = Setting(trim=codes.pump, gain=codes.gain)

    # ramps
    starts, inputs, ramp_codes = model.ramp(trimmed)
    write_ramp(part.folder / "ramp_trimmed.txt", starts, inputs, ramp_codes)
    result = linearity(inputs, ramp_codes)
    untrimmed_starts, untrimmed_inputs, untrimmed_codes = model.ramp(Setting(trim=PUMP_NOMINAL, gain=GAIN_NOMINAL))
    write_ramp(part.folder / "ramp_untrimmed.txt", untrimmed_starts, untrimmed_inputs, untrimmed_codes)
    untrimmed = linearity(untrimmed_inputs, untrimmed_codes)

    # transistor core at the model's codes, levels planned from the model's periods
    planned = {current: 1.2 * WINDOW / code for current, code in model_steady.items()}
    periods, _ = part.steady(trimmed, FIT_CURRENTS, period=lambda current: planned[current])
    transistor = dict(zip(FIT_CURRENTS, steady_codes(periods)))
    latched = model.latched(trimmed, 500e-9)

    report("inl_lsb", result.inl_max)
    report("dnl_lsb", result.dnl_max)
    report("inl_untrimmed_lsb", untrimmed.inl_max)
    report("dnl_untrimmed_lsb", untrimmed.dnl_max)
    report("gain_error_pct", gain_error(untrimmed))
    report("full_scale_ua", full_scale_input(inputs, ramp_codes, result) * 1e6)
    report("code_1u_ramp", float(ramp_codes[-1]))
    for current, label in zip(FIT_CURRENTS, ("125n", "500n", "875n")):
        report(f"model_code_{label}", model_steady[current])
        report(f"transistor_code_{label}", transistor[current])
    report("agreement_125n_lsb", abs(model_steady[125e-9] - transistor[125e-9]))
    report("agreement_875n_lsb", abs(model_steady[875e-9] - transistor[875e-9]))
    report("agreement_lsb", abs(model_steady[500e-9] - transistor[500e-9]))
    report("model_latched_500n", float(latched[0]))

    # block parameters
    report("threshold_fc", blocks.threshold[codes.gain] * 1e15)
    report("threshold_code8_fc", blocks.threshold[GAIN_NOMINAL] * 1e15)
    report("membrane_ff", blocks.capacitance * 1e15)
    report("other_gain_code", other)
    report("threshold_other_fc", blocks.threshold[other] * 1e15)
    report("period_ns_125n_other", start_period * 1e9)
    report("swing_mv", blocks.swing * 1e3)
    report("membrane_share", blocks.share)
    for index, label in enumerate(("125n", "500n", "875n")):
        report(f"lost_ns_{label}", blocks.lost[index] * 1e9)
        report(f"share_{label}", core["shares"][index])
        report(f"pump_charge_fc_{label}", core["pump_charges"][index] * 1e15)
    for code in PUMP_CODES:
        report(f"tau_ns_code{code}", blocks.tau[code] * 1e9)
    report("charge_const_fc", blocks.charge_constant * 1e15)
    report("tau_ns_code4_pump_bench", pump[f"tau_ns_code{PUMP_NOMINAL}"])
    report("charge_const_fc_pump_bench", pump["charge_const_fc"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dabra.model")
    parser.parse_args(argv)
    try:
        bench(Part.from_environment())
    except (SimulationError, ValueError, OSError) as failure:
        print(f"model: {failure}", file=sys.stderr)
        return 1
    finally:
        report_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main())
