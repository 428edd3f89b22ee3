import argparse
import fcntl
import hashlib
import json
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from dabra.pulses import code, pulse_times, pulses_between, read_waveforms
from dabra.trimfit import (CEILING, FLOOR, FULL_SCALE, GAIN_NOMINAL, PUMP_CODES, PUMP_NOMINAL, WINDOW,
                           Codes, choose_gain, choose_pump, fit_trim, membrane, pump_step, residual_at)

ROOT = Path(__file__).resolve().parent.parent
TRIMS = ROOT / "build" / "trim"
# the decks' photocurrent is at its first level from t=0
STEP_AT = 0.0
EDGE = 100e-9
SETTLE = 1.0e-6
# after a step between two levels the loop has already started, so less settling is needed
SETTLE_STEP = 0.5e-6
FIT_PERIODS = 4
FIT_CURRENTS = (125e-9, 500e-9, 875e-9)
LSB_CURRENT = 1e-6 / 255
LEVELS = 4
# rst_n of the control bench rises at 1 us
RESET_RELEASE = 1e-6

# the drawn slow part reads about 147 at 1 uA untrimmed, so level lengths planned for 135 hold the
# wanted number of periods at every corner
SLOWEST_FULL_SCALE_CODE = 135

FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
PARAMETER = re.compile(r"(?<![\w.])([a-z_][a-z0-9_]*)\s*=\s*(\S+)", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def run_ngspice(folder, text, name="deck"):
    """Run a deck in folder and return its output; any ngspice failure raises."""
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    errors = [line for line in output.splitlines()
              if line.lower().lstrip().startswith("error") or "aborted" in line.lower()
              or "timestep too small" in line.lower() or "simulation interrupted" in line.lower()]
    if result.returncode != 0 or errors:
        raise SimulationError(f"{folder / name}.sp: ngspice failed: {'; '.join(errors[:3])}")
    return output


def set_params(text, values):
    """Deck text with the given .param values replaced; every name must be on a .param line."""
    missing = set(values)
    lines = []
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            def replace(match):
                name = match.group(1)
                if name in values:
                    missing.discard(name)
                    return f"{name}={values[name]:.6g}"
                return match.group(0)
            line = PARAMETER.sub(replace, line)
        lines.append(line)
    if missing:
        raise SimulationError(f"no .param line sets {', '.join(sorted(missing))}")
    return "\n".join(lines) + "\n"


def bench_deck(part, name, netlist=None):
    """Text of one of the project's decks with signoff's header and cells included after its title."""
    title, body = (ROOT / "benches" / f"{name}.sp").read_text().split("\n", 1)
    cells = part.netlist if netlist is None else netlist
    return f"{title}\n.include {part.header}\n.include {cells}\n{body}".replace("$ROOT", str(ROOT))


def settle(index):
    """Settling allowed at the start of a level: the first holds the start-up of the core."""
    return SETTLE if index == 0 else SETTLE_STEP


def nominal_period(current):
    """Longest pulse period expected at a current, before or after trim."""
    return WINDOW / (SLOWEST_FULL_SCALE_CODE * current / FULL_SCALE)


@dataclass
class Setting:
    trim: int = PUMP_NOMINAL
    gain: int = GAIN_NOMINAL
    vdd: float | None = None
    temp: float | None = None
    ripple: float = 0.0
    iref: float = 100e-9


@dataclass
class Levels:
    """Input levels of one transient, each from its start to its end (s)."""
    currents: list
    starts: list
    ends: list

    @classmethod
    def plan(cls, currents, lengths):
        starts, ends = [], []
        moment = STEP_AT
        for length in lengths:
            starts.append(moment)
            moment += length
            ends.append(moment)
        return cls(list(currents), starts, ends)

    def params(self):
        if not 1 <= len(self.currents) <= LEVELS:
            raise SimulationError(f"{len(self.currents)} input levels, the deck holds 1 to {LEVELS}")
        padded = self.currents + [self.currents[-1]] * (LEVELS - len(self.currents))
        values = {f"iin{index + 1}": current for index, current in enumerate(padded)}
        # each level after the first starts at the end of the one before, less its 100 ns edge
        boundaries = [end - EDGE for end in self.ends[:-1]]
        last = self.ends[-1]
        boundaries += [last + (index + 1) * 1e-6 for index in range(LEVELS - 1 - len(boundaries))]
        values.update({f"end{index + 1}": moment for index, moment in enumerate(boundaries)})
        values["tstop"] = last
        return values


@dataclass
class Part:
    folder: Path
    header: Path
    netlist: Path
    vdd: float
    runs: int = 0

    @classmethod
    def from_environment(cls):
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
        folder = Path(os.environ["SIGNOFF_DIR"])
        part = cls(folder, Path(os.environ["SIGNOFF_HEADER"]),
                   Path(os.environ["SIGNOFF_NETLIST"]), float(os.environ["SIGNOFF_VDD"]))
        part.write_spiceinit()
        return part

    def write_spiceinit(self):
        models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
        lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
        for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
            if not (models / name).is_file():
                raise SimulationError(f"missing model {models / name}")
            lines.append(f"osdi {models / name}")
        lines.append(f"setcs sourcepath = ( $sourcepath {ROOT} )")
        (self.folder / ".spiceinit").write_text("\n".join(lines) + "\n")

    def new_folder(self):
        self.runs += 1
        folder = self.folder / f"run{self.runs}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text((self.folder / ".spiceinit").read_text())
        return folder

    def deck(self, name, setting, values):
        text = bench_deck(self, name)
        text = set_params(text, {"trim": setting.trim, "gain": setting.gain, "ripple": setting.ripple,
                                 "iref": setting.iref, **values})
        # supply and temperature away from the corner's own, after signoff's header sets them
        moved = [f".param vdd={setting.vdd}"] * (setting.vdd is not None) + [f".temp {setting.temp}"] * (setting.temp is not None)
        if moved:
            text = text.replace(f".include {self.netlist}\n", f".include {self.netlist}\n" + "\n".join(moved) + "\n", 1)
        return text

    def transient(self, setting, levels):
        """Spike times and pump intervals of one run of the window deck."""
        folder = self.new_folder()
        run_ngspice(folder, self.deck("window", setting, levels.params()), "window")
        time, (spike, pump) = read_waveforms(folder / "window.txt")
        vdd = self.vdd if setting.vdd is None else setting.vdd
        return pulse_times(time, spike, vdd / 2), pump_intervals(time, pump, vdd / 2)

    def steady(self, setting, currents, period=nominal_period):
        """Settled pulse periods and pump intervals at each current, from one stepped transient."""
        # the first level also holds the start-up of the core, which takes up to 3 us at fast, so it
        # keeps the length planned for the slowest gain
        lengths = [settle(index) + (FIT_PERIODS + 1.5) * (period if index else nominal_period)(current)
                   for index, current in enumerate(currents)]
        levels = Levels.plan(list(currents), lengths)
        spikes, intervals = self.transient(setting, levels)
        return settled_periods(spikes, levels), float(np.median(intervals))

    def fit(self, setting, full_scale=False, period=nominal_period):
        """The period law fitted at the three trim currents, with the code of each current."""
        currents = list(FIT_CURRENTS) + [FULL_SCALE] * full_scale
        periods, interval = self.steady(setting, currents, period)
        return {
            "codes_set": (setting.gain, setting.trim),
            "fit": fit_trim(list(FIT_CURRENTS), periods[:len(FIT_CURRENTS)]),
            "codes": dict(zip(currents, steady_codes(periods))),
            "pump_interval": interval,
        }

    def window_codes(self, setting, currents):
        """Pulses in a 20 us window plus the fraction of the last interval, at each current."""
        lengths = [SETTLE + 1.5 * nominal_period(current) + WINDOW + 2.5 * nominal_period(current)
                   for current in currents]
        levels = Levels.plan(currents, lengths)
        spikes, _ = self.transient(setting, levels)
        codes = []
        for current, start in zip(currents, levels.starts):
            window_start = start + SETTLE + 1.5 * nominal_period(current)
            codes.append(code(spikes, window_start, window_start + WINDOW))
        return codes


def steady_codes(periods):
    """Code of a steady input: a periodic train holds 20 us over its period, fraction included."""
    return [WINDOW / period for period in periods]


def edges(time, voltage, threshold):
    """Rising and falling crossings of threshold."""
    return pulse_times(time, voltage, threshold), pulse_times(time, -np.asarray(voltage), -threshold)


def widths(starts, stops):
    """Time from each start to the first stop after it."""
    return [stops[stops > start][0] - start for start in starts if np.any(stops > start)]


def pump_intervals(time, gate, threshold):
    """High times of the pump's steering gate."""
    intervals = widths(*edges(time, gate, threshold))
    if len(intervals) < 2:
        raise SimulationError(f"{len(intervals)} pump intervals in the run")
    return np.array(intervals)


def settled_periods(spikes, levels, periods=FIT_PERIODS):
    """Mean of the last pulse intervals within each level, after it has settled.

    The next level's edge starts EDGE before the end of a level, so pulses after it are left out.
    """
    result = []
    for index, (current, start, end) in enumerate(zip(levels.currents, levels.starts, levels.ends)):
        inside = spikes[(spikes > start + settle(index)) & (spikes <= end - EDGE)]
        if len(inside) < periods + 1:
            raise SimulationError(f"{len(inside)} pulses settled at {current:.3g} A, {periods + 1} needed")
        result.append(float(np.mean(np.diff(inside[-(periods + 1):]))))
    return result


def report(name, value):
    print(f"{name} = {value:.6g}")
    sys.stdout.flush()


def nearest_gain(charge, offset, **known):
    """Gain code of the search, or the nearest where none qualifies, which the full_scale row then fails."""
    try:
        return choose_gain(charge, offset, **known)
    except ValueError as failure:
        print(f"trim: {failure}, nearest taken", file=sys.stderr)
        return choose_gain(charge, offset, strict=False, **known)


def nearest_pump(residual, step, measured_at=PUMP_NOMINAL):
    """Pump code of the search, or the nearest end of the span, which the trim_code row then fails."""
    try:
        return choose_pump(residual, step, measured_at)
    except ValueError as failure:
        print(f"trim: {failure}, nearest end taken", file=sys.stderr)
        return PUMP_CODES[-1] if residual > 0 else PUMP_CODES[0]


def planned_period(fit, gain, margin=1.2):
    """Pulse period to plan a level for at another gain code, from a fit at the nominal code."""
    scale = membrane(gain) / membrane(GAIN_NOMINAL)

    def period(current):
        law = (fit.charge * scale + current * max(fit.residual, 0.0)) / (current - fit.offset)
        return margin * law if law > 0 else nominal_period(current)
    return period


def revise(first, confirm, gain, pump, step, floor=1e-9):
    """Codes after the confirming fit.

    The gain code is revised where the drawn membrane ratios missed the full scale. The pump code is
    revised where the residual is beyond half a step, so that another code is nearer zero, and beyond
    1 ns, because the residual of a fit has been seen to move by about 1 ns between fits of one part.
    """
    revised_gain = gain
    if gain != GAIN_NOMINAL:
        per_code = (confirm["fit"].charge - first["fit"].charge) / (gain - GAIN_NOMINAL)
        if per_code > 0:
            revised_gain = nearest_gain(first["fit"].charge, confirm["fit"].offset, per_code=per_code)
    elif not FLOOR <= confirm["codes"][FULL_SCALE] <= CEILING:
        revised_gain = nearest_gain(confirm["fit"].charge, confirm["fit"].offset, measured_at=gain)
    revised_pump = pump
    if abs(confirm["fit"].residual) > max(step / 2, floor):
        revised_pump = nearest_pump(confirm["fit"].residual, step, measured_at=pump)
    return revised_gain, revised_pump


def search(part):
    """Gain and pump codes from one fit at the nominal codes, confirmed by a second fit, and by a
    third where the second revised them.

    Returns the codes, the confirming fit's steady code at each current and the figures to print.
    """
    figures = []
    first = part.fit(Setting())
    step = pump_step(first["pump_interval"])
    figures += [("charge_untrimmed_fc", first["fit"].charge * 1e15),
                ("residual_untrimmed_ns", first["fit"].residual * 1e9),
                ("offset_untrimmed_na", first["fit"].offset * 1e9),
                ("pump_interval_untrimmed_ns", first["pump_interval"] * 1e9)]
    gain = nearest_gain(first["fit"].charge, first["fit"].offset)
    pump = nearest_pump(first["fit"].residual, step)
    confirm = part.fit(Setting(trim=pump, gain=gain), full_scale=True, period=planned_period(first["fit"], gain))

    # one revision of both codes from the confirming fit
    gain, pump = revise(first, confirm, gain, pump, step)
    if (gain, pump) != tuple(confirm["codes_set"]):
        confirm = part.fit(Setting(trim=pump, gain=gain), full_scale=True, period=planned_period(first["fit"], gain))

    figures += [("gain_code", gain), ("trim_code", pump),
                ("charge_fc", confirm["fit"].charge * 1e15),
                ("residual_ns", confirm["fit"].residual * 1e9),
                ("residual_code0_ns", residual_at(confirm["fit"].residual, step, 0, pump) * 1e9),
                ("residual_code7_ns", residual_at(confirm["fit"].residual, step, 7, pump) * 1e9),
                ("offset_na", confirm["fit"].offset * 1e9),
                ("pump_interval_ns", confirm["pump_interval"] * 1e9),
                ("pump_step_ns", step * 1e9),
                ("code_1u", confirm["codes"][FULL_SCALE])]
    return Codes(gain, pump), confirm["codes"], figures


def fingerprint(part):
    """Digest of everything a trim search reads: the corner, the sample, the cells and the code."""
    digest = hashlib.sha256()
    sources = [part.header, part.netlist, ROOT / "benches/window.sp", *sorted((ROOT / "benches/common").glob("*.spice")),
               *sorted((ROOT / "cells").glob("*.spice")), *sorted((ROOT / "dabra").glob("*.py"))]
    for path in sources:
        # signoff names the bench in a comment of its files, so comments are left out
        text = "\n".join(line for line in Path(path).read_text().splitlines() if not line.startswith("*"))
        digest.update(text.encode())
        # extracted cells come in through includes
        for included in re.findall(r"(?im)^\.include\s+\"?([^\"\s]+)", text):
            if Path(included).is_file():
                digest.update(Path(included).read_bytes())
    return digest.hexdigest()[:20]


def trim_search(part):
    """The trim of this part, searched once and held in build/trim for every bench that takes it.

    Benches of one part run side by side, so the first one to take the lock searches and the others
    wait for its record. A search that failed is recorded too, so no bench repeats it.
    """
    TRIMS.mkdir(parents=True, exist_ok=True)
    key = fingerprint(part)
    with open(TRIMS / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        record = TRIMS / f"{key}.json"
        if record.is_file():
            saved = json.loads(record.read_text())
            print(f"trim: taken from the search in {saved['folder']}", file=sys.stderr)
        else:
            saved = {"folder": str(part.folder)}
            try:
                codes, steady, figures = search(part)
                saved.update(codes=list(codes), steady=[[current, value] for current, value in steady.items()],
                             figures=figures)
            except (SimulationError, ValueError) as failure:
                saved["failure"] = str(failure)
            record.write_text(json.dumps(saved, indent=1) + "\n")
    if "failure" in saved:
        raise SimulationError(f"trim search in {saved['folder']}: {saved['failure']}")
    for name, value in saved["figures"]:
        report(name, value)
    return Codes(*saved["codes"]), {current: value for current, value in saved["steady"]}


def midpoint_error(low, middle, high):
    """Code at the middle current less the mean of the codes at the two ends."""
    return middle - (low + high) / 2


def code_shift(reference, moved):
    """Size of a code change, whichever way it goes."""
    return abs(moved - reference)


def midpoint(part):
    _, steady = trim_search(part)
    low, middle, high = (steady[current] for current in FIT_CURRENTS)
    error = midpoint_error(low, middle, high)
    report("code_125n", low)
    report("code_500n", middle)
    report("code_875n", high)
    report("error_signed_lsb", error)
    report("error_lsb", abs(error))


def supply(part):
    codes, _ = trim_search(part)
    low, = steady_codes(part.steady(Setting(trim=codes.pump, gain=codes.gain, vdd=1.08), [500e-9])[0])
    high, = steady_codes(part.steady(Setting(trim=codes.pump, gain=codes.gain, vdd=1.32), [500e-9])[0])
    report("code_108", low)
    report("code_132", high)
    report("code_shift_lsb", code_shift(low, high))


def ripple(part):
    # the quiet code is the confirming fit's steady code at 500 nA; the ripple beats with the pulse
    # train, so the rippled code is counted in a whole 20 us window
    codes, steady = trim_search(part)
    quiet = steady[500e-9]
    noisy, = part.window_codes(Setting(trim=codes.pump, gain=codes.gain, ripple=0.05), [500e-9])
    report("code_quiet", quiet)
    report("code_ripple", noisy)
    report("code_shift_lsb", code_shift(quiet, noisy))


def overrange(part):
    """Shortest spike spacing at 20 uA, then the code of the first whole window back at 500 nA."""
    codes, _ = trim_search(part)
    quiet = SETTLE + 1.5 * nominal_period(500e-9)
    levels = Levels.plan([500e-9, 20e-6, 500e-9], [2e-6, 2e-6, quiet + WINDOW + 2.5 * nominal_period(500e-9)])
    spikes, _ = part.transient(Setting(trim=codes.pump, gain=codes.gain), levels)
    burst = spikes[(spikes > levels.starts[1] + EDGE) & (spikes < levels.ends[1])]
    if len(burst) < 2:
        raise SimulationError(f"{len(burst)} pulses at 20 uA")
    start = levels.starts[2] + quiet
    report("pulses_20u", len(burst))
    report("spacing_min_ns", float(np.min(np.diff(burst))) * 1e9)
    report("code_500n_after", code(spikes, start, start + WINDOW))


def drift(part):
    """1 uA code of a part trimmed at its corner, run at 0 and 70 C with the same codes."""
    codes, _ = trim_search(part)
    for temp in (0, 70):
        (period,), _ = part.steady(Setting(trim=codes.pump, gain=codes.gain, temp=temp), [FULL_SCALE])
        report(f"code_1u_{temp}c", WINDOW / period)


REFERENCES = (90e-9, 100e-9, 110e-9)
WAVEFORM_SPAN = 1.2e-6


def reference(part):
    """Steady 500 nA code of the trimmed part at each reference current, then its waveforms at 100 nA."""
    codes, _, figures = search(part)
    for name, value in figures:
        report(name, value)
    steady = {}
    for current in REFERENCES:
        (period,), _ = part.steady(Setting(trim=codes.pump, gain=codes.gain, iref=current), [500e-9])
        steady[current] = WINDOW / period
        report(f"code_500n_iref{current * 1e9:.0f}n", steady[current])
    nominal = steady[100e-9]
    for current in (90e-9, 110e-9):
        report(f"shift_iref{current * 1e9:.0f}n_lsb", steady[current] - nominal)

    # mem, spike, rst and the pump's steering gate over about 1 us after the core has settled
    folder = part.new_folder()
    start = SETTLE + 4 * nominal_period(500e-9)
    values = {"iin": 500e-9, "tstart": start, "tstop": start + WAVEFORM_SPAN}
    run_ngspice(folder, part.deck("waveform", Setting(trim=codes.pump, gain=codes.gain), values), "waveform")
    time, traces = read_waveforms(folder / "waveforms.txt")
    spikes = pulse_times(time, traces[1], part.vdd / 2)
    if len(spikes) < 2:
        raise SimulationError(f"{len(spikes)} pulses in the waveform run")
    report("waveform_pulses", len(spikes))
    report("waveform_code_500n", WINDOW * (len(spikes) - 1) / (spikes[-1] - spikes[0]))


def settle_time(times, supply_time, supply, tolerance=0.01, tail=10):
    """Time from the supply's 90% crossing until every later interval is within tolerance of the final one."""
    final_level = supply[-1]
    above = np.nonzero(supply >= 0.9 * final_level)[0]
    if len(above) == 0:
        raise ValueError("supply never reaches 90%")
    index = above[0]
    if index == 0:
        raise ValueError("supply starts above 90%")
    t0, t1 = supply_time[index - 1], supply_time[index]
    v0, v1 = supply[index - 1], supply[index]
    reached = t0 + (0.9 * final_level - v0) * (t1 - t0) / (v1 - v0)
    intervals = np.diff(times)
    if len(intervals) < 2 * tail:
        raise ValueError(f"only {len(intervals)} pulse intervals")
    final = float(np.mean(intervals[-tail:]))
    outside = np.nonzero(np.abs(intervals - final) > tolerance * final)[0]
    if len(outside) and outside[-1] >= len(intervals) - tail:
        raise ValueError("pulse interval has not settled by the end of the run")
    settled_at = times[outside[-1] + 1] if len(outside) else times[0]
    return max(0.0, settled_at - reached), final


def high_and_low_times(time, voltage, threshold, after=0.0):
    """Shortest high and shortest low time of a pulse train, between whole pulses from after on."""
    rises, falls = edges(time, voltage, threshold)
    rises, falls = rises[rises > after], falls[falls > after]
    if len(rises) < 2 or len(falls) < 2:
        raise ValueError(f"{len(rises)} rising and {len(falls)} falling edges, two of each needed")
    highs, lows = widths(rises, falls), widths(falls, rises)
    if not highs or not lows:
        raise ValueError("no whole high or low time in the run")
    return min(highs), min(lows)


def post_startup(folder):
    time, (spike, supply) = read_waveforms(Path(folder) / "spike.txt")
    times = pulse_times(time, spike, supply[-1] / 2)
    settle, final = settle_time(times, time, supply)
    report("settle_us", settle * 1e6)
    report("final_interval_ns", final * 1e9)


def average_between(time, value, start, stop):
    """Mean of a sampled waveform from start to stop, by the trapezoid rule."""
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    samples = np.interp(points, time, value)
    return float(np.trapezoid(samples, points) / (stop - start))


def post_power(folder, settle=2.2e-6):
    """Supply power over the whole pulse periods after settle, and the 1 uA code of their mean period."""
    time, (spike, power) = read_waveforms(Path(folder) / "spike.txt")
    times = pulse_times(time, spike, float(os.environ.get("SIGNOFF_VDD", "1.2")) / 2)
    times = times[times > settle]
    if len(times) < 11:
        raise ValueError(f"{len(times)} pulses after {settle * 1e6:.3g} us, 11 needed")
    report("periods", len(times) - 1)
    report("analog_uw", abs(average_between(time, power, times[0], times[-1])) * 1e6)
    report("code_1u", WINDOW * (len(times) - 1) / (times[-1] - times[0]))


def edge_file(time, voltage, threshold, delay=100e-12):
    """d_source input of a pulse train: its state from time 0 and at each crossing, delay late."""
    rises, falls = edges(time, voltage, threshold)
    events = sorted([(moment + delay, "1s") for moment in rises] + [(moment + delay, "0s") for moment in falls])
    lines = ["0 0s"] + [f"{moment:.6e} {state}" for moment, state in events]
    return "\n".join(lines) + "\n"


def post_convert(folder, latency=2, cycles=20, core=None):
    """Latched codes of dabra_ctrl and the pulses on spike in the windows it sampled.

    core is the waveform of convert.txt where the caller has read it already.
    """
    folder = Path(folder)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    time, (spike, _) = read_waveforms(folder / "convert.txt") if core is None else core
    spikes = pulse_times(time, spike, vdd / 2)
    path = folder / "control.txt"
    logic_time, (clock, strobe, *bits) = read_waveforms(path)
    if len(bits) != 8:
        raise ValueError(f"{path}: {len(bits)} code bits, expected 8")
    clock_edges = pulse_times(logic_time, clock, float(np.max(clock)) / 2)
    strobes = pulse_times(logic_time, strobe, 0.5)
    if len(strobes) == 0:
        raise ValueError("dabra_ctrl never raised valid")
    for index, moment in enumerate(strobes):
        sample = min(np.searchsorted(logic_time, moment + 0.2e-6), len(logic_time) - 1)
        latched = sum(int(bits[k][sample] > 0.5) << k for k in range(8))
        edge = np.searchsorted(clock_edges, moment) - 1
        first, last = edge - latency - cycles, edge - latency
        if first < 0:
            raise ValueError(f"window {index} starts before the first clock edge")
        start, stop = clock_edges[first], clock_edges[last]
        report(f"code_window{index}", latched)
        report(f"pulses_window{index}", pulses_between(spikes, start, stop))
        report(f"code_fraction_window{index}", code(spikes, start, stop))
    # the core leaves its held operating point with a runt on spike at time 0, before dabra_ctrl
    # leaves reset, so the widths are taken from the release of rst_n on
    high, low = high_and_low_times(time, spike, vdd / 2, after=RESET_RELEASE)
    report("spike_high_ns", high * 1e9)
    report("spike_low_ns", low * 1e9)
    report("code_500n", latched)
    report("windows", len(strobes))


def print_figures(output):
    """Pass on the figures that a deck printed."""
    for line in output.splitlines():
        if FIGURE.match(line):
            print(line.strip())


def run_bench_deck(part, name, setting=None):
    """One of the project's core decks, then its measurement."""
    text = bench_deck(part, name) if setting is None else part.deck(name, setting, {})
    print_figures(run_ngspice(part.folder, text, name))
    POSTS[name](part.folder)


def power(part):
    """Supply power of the trimmed part at 1 uA."""
    codes, _ = trim_search(part)
    run_bench_deck(part, "power", Setting(trim=codes.pump, gain=codes.gain))


def convert(part):
    """The trimmed core at 500 nA, then dabra_ctrl on its spike_clock train."""
    codes, _ = trim_search(part)
    print_figures(run_ngspice(part.folder, part.deck("convert", Setting(trim=codes.pump, gain=codes.gain), {}), "convert"))
    core = read_waveforms(part.folder / "convert.txt")
    time, (_, clock_train) = core
    (part.folder / "spike_edges.txt").write_text(edge_file(time, clock_train, float(os.environ.get("SIGNOFF_VDDD", part.vdd)) / 2))
    print_figures(run_ngspice(part.folder, bench_deck(part, "control"), "control"))
    post_convert(part.folder, core=core)


POSTS = {"startup": post_startup, "power": post_power}


def report_cpu():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")


def main(argv=None):
    benches = {"midpoint": midpoint, "supply": supply, "ripple": ripple, "convert": convert,
               "power": power, "overrange": overrange, "drift": drift, "reference": reference}
    parser = argparse.ArgumentParser(prog="python3 -m dabra.converter")
    parser.add_argument("bench", choices=sorted(benches) + ["deck"])
    parser.add_argument("deck", nargs="?", choices=sorted(POSTS))
    arguments = parser.parse_args(argv)
    try:
        part = Part.from_environment()
        if arguments.bench == "deck":
            if not arguments.deck:
                raise SimulationError("deck needs a bench name")
            run_bench_deck(part, arguments.deck)
        else:
            benches[arguments.bench](part)
    except (SimulationError, ValueError, OSError) as failure:
        print(f"{arguments.bench}: {failure}", file=sys.stderr)
        return 1
    finally:
        report_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main())
