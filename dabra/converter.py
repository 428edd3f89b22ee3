import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from dabra.pulses import code, pulse_times, pulses_between, read_waveform, read_waveforms
from dabra.trimfit import fit_trim

ROOT = Path(__file__).resolve().parent.parent
WINDOW = 20e-6
STEP_AT = 100e-9
SETTLE = 1.2e-6
PERIODS = 8
LSB_CURRENT = 1e-6 / 255


# step limits tried in turn when ngspice stops with "timestep too small"
STEP_LIMITS = (None, 0.25e-9, 0.1e-9)
FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
TRAN = re.compile(r"^(\s*tran\s+\S+\s+\S+)\s*$", re.IGNORECASE | re.MULTILINE)


class SimulationError(RuntimeError):
    pass


def run_ngspice(folder, text, name="deck"):
    """Run a deck in folder, with a tighter step limit after a timestep failure; returns the output."""
    for limit in STEP_LIMITS:
        deck = text if limit is None else TRAN.sub(lambda match: f"{match.group(1)} 0 {limit:.3g}", text)
        (folder / f"{name}.sp").write_text(deck)
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                                capture_output=True, text=True)
        output = result.stdout + result.stderr
        (folder / f"{name}.log").write_text(output)
        if "timestep too small" in output.lower():
            print(f"{name}: timestep too small with step limit {limit}, retried", file=sys.stderr)
            continue
        errors = [line for line in output.splitlines()
                  if line.lower().lstrip().startswith("error") or "aborted" in line.lower()
                  or "simulation interrupted" in line.lower()]
        if result.returncode != 0 or errors:
            raise SimulationError(f"{folder / name}.sp: ngspice failed: {'; '.join(errors[:3])}")
        return output
    raise SimulationError(f"{folder / name}.sp: timestep too small at every step limit")


@dataclass
class Setting:
    trim: int = 4
    vdd: float | None = None
    ripple: float = 0.0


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

    def deck(self, setting, current, stop):
        vdd = self.vdd if setting.vdd is None else setting.vdd
        lines = [
            f"* dabra conversion at trim {setting.trim}",
            f".include {self.header}",
            f".include {self.netlist}",
            f".param vdd={vdd}",
            f".param iin={current} iref=100n tstep={STEP_AT} trim={setting.trim} ripple={setting.ripple}",
            ".option method=trap reltol=1e-4",
            f".include {ROOT}/benches/common/supply.spice",
            f".include {ROOT}/benches/common/front.spice",
            ".save v(spike)",
            ".control",
            "set wr_singlescale",
            f"tran 1n {stop:.4e}",
            "wrdata spike.txt v(spike)",
            ".endc",
            ".end",
        ]
        return "\n".join(lines) + "\n"

    def simulate(self, setting, currents, stops):
        """Spike times for each current, from one ngspice run of the core each."""
        vdd = self.vdd if setting.vdd is None else setting.vdd
        spikes = []
        for current, stop in zip(currents, stops):
            self.runs += 1
            folder = self.folder / f"run{self.runs}"
            folder.mkdir(parents=True, exist_ok=True)
            (folder / ".spiceinit").write_text((self.folder / ".spiceinit").read_text())
            run_ngspice(folder, self.deck(setting, current, stop))
            time, voltage = read_waveform(folder / "spike.txt")
            spikes.append(pulse_times(time, voltage, vdd / 2))
        return spikes

    def periods(self, setting, currents):
        """Mean pulse period over the last PERIODS intervals, after settling."""
        stops = [STEP_AT + SETTLE + (PERIODS + 2) * self.nominal_period(current) for current in currents]
        spikes = self.simulate(setting, currents, stops)
        result = []
        for current, times in zip(currents, spikes):
            settled = times[times > STEP_AT + SETTLE]
            if len(settled) < PERIODS + 1:
                raise SimulationError(f"{len(settled)} pulses after settling at {current:.3g} A")
            result.append(float(np.mean(np.diff(settled[-(PERIODS + 1):]))))
        return result

    @staticmethod
    def nominal_period(current):
        # about 0.8 of the typical gain is the slow corner
        return 1.25 * WINDOW / (current / LSB_CURRENT)

    def codes(self, setting, currents):
        """Pulses in a 20 us window plus the fraction of the last interval."""
        start = STEP_AT + SETTLE
        stop = start + WINDOW
        spikes = self.simulate(setting, currents,
                               [stop + 2.5 * self.nominal_period(current) for current in currents])
        return [code(times, start, stop) for times in spikes]


def trim_search(part, currents=(125e-9, 500e-9, 875e-9)):
    """Residual at both ends of the trim range, then the code nearest a zero residual."""
    ends = {}
    for trim in (0, 7):
        periods = part.periods(Setting(trim=trim), list(currents))
        ends[trim] = fit_trim(list(currents), periods)
    first, last = ends[0].residual, ends[7].residual
    if first == last:
        raise SimulationError("trim has no effect on the residual")
    estimate = 7 * first / (first - last)
    chosen = int(min(7, max(0, round(estimate))))
    if chosen in ends:
        fit = ends[chosen]
    else:
        periods = part.periods(Setting(trim=chosen), list(currents))
        fit = fit_trim(list(currents), periods)
    return chosen, fit, ends


def report(name, value, unit=""):
    print(f"{name} = {value:.6g}")
    sys.stdout.flush()


def midpoint(part):
    trim, fit, ends = trim_search(part)
    report("trim_code", trim)
    report("residual_ns", fit.residual * 1e9)
    report("residual_code0_ns", ends[0].residual * 1e9)
    report("residual_code7_ns", ends[7].residual * 1e9)
    report("offset_na", fit.offset * 1e9)
    report("charge_fc", fit.charge * 1e15)
    low, middle, high, full = part.codes(Setting(trim=trim), [125e-9, 500e-9, 875e-9, 1e-6])
    error = middle - (low + high) / 2
    report("code_125n", low)
    report("code_500n", middle)
    report("code_875n", high)
    report("code_1u", full)
    report("error_signed_lsb", error)
    report("error_lsb", abs(error))


def supply(part):
    trim, fit, _ = trim_search(part)
    report("trim_code", trim)
    report("residual_ns", fit.residual * 1e9)
    low, = part.codes(Setting(trim=trim, vdd=1.08), [500e-9])
    high, = part.codes(Setting(trim=trim, vdd=1.32), [500e-9])
    report("code_108", low)
    report("code_132", high)
    report("code_shift_lsb", abs(high - low))


def ripple(part):
    trim, fit, _ = trim_search(part)
    report("trim_code", trim)
    report("residual_ns", fit.residual * 1e9)
    quiet, = part.codes(Setting(trim=trim), [500e-9])
    noisy, = part.codes(Setting(trim=trim, ripple=0.05), [500e-9])
    report("code_quiet", quiet)
    report("code_ripple", noisy)
    report("code_shift_lsb", abs(noisy - quiet))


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


def post_startup(folder):
    time, (spike, supply) = read_waveforms(Path(folder) / "spike.txt")
    times = pulse_times(time, spike, supply[-1] / 2)
    settle, final = settle_time(times, time, supply)
    report("settle_us", settle * 1e6)
    report("final_interval_ns", final * 1e9)


def post_power(folder, start=2.2e-6, stop=22.2e-6):
    time, spike = read_waveform(Path(folder) / "spike.txt")
    times = pulse_times(time, spike, float(os.environ.get("SIGNOFF_VDD", "1.2")) / 2)
    report("pulses", pulses_between(times, start, stop))
    report("code_1u", code(times, start, stop))


def post_convert(folder, latency=2, cycles=20):
    """Latched codes of dabra_ctrl and the pulses on spike in the windows it sampled."""
    path = Path(folder) / "convert.txt"
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    time, (spike, clock, strobe, *bits) = read_waveforms(path)
    if len(bits) != 8:
        raise ValueError(f"{path}: {len(bits)} code bits, expected 8")
    spikes = pulse_times(time, spike, vdd / 2)
    edges = pulse_times(time, clock, float(np.max(clock)) / 2)
    strobes = pulse_times(time, strobe, 0.5)
    if len(strobes) == 0:
        raise ValueError("dabra_ctrl never raised valid")
    for index, moment in enumerate(strobes):
        sample = min(np.searchsorted(time, moment + 0.2e-6), len(time) - 1)
        latched = sum(int(bits[k][sample] > 0.5) << k for k in range(8))
        edge = np.searchsorted(edges, moment) - 1
        first, last = edge - latency - cycles, edge - latency
        if first < 0:
            raise ValueError(f"window {index} starts before the first clock edge")
        start, stop = edges[first], edges[last]
        report(f"code_window{index}", latched)
        report(f"pulses_window{index}", int(np.count_nonzero((spikes > start) & (spikes <= stop))))
        report(f"code_fraction_window{index}", code(spikes, start, stop))
    report("code_500n", latched)
    report("windows", len(strobes))


def bench_deck(part, name, netlist=None):
    """Text of one of the project's decks with signoff's header and cells included after its title."""
    title, body = (ROOT / "benches" / f"{name}.sp").read_text().split("\n", 1)
    cells = part.netlist if netlist is None else netlist
    return f"{title}\n.include {part.header}\n.include {cells}\n{body}".replace("$ROOT", str(ROOT))


def run_bench_deck(part, name):
    """One of the project's decks, then its measurement."""
    output = run_ngspice(part.folder, bench_deck(part, name), name)
    for line in output.splitlines():
        if FIGURE.match(line):
            print(line.strip())
    POSTS[name](part.folder)


POSTS = {"startup": post_startup, "power": post_power, "convert": post_convert}


def main(argv=None):
    benches = {"midpoint": midpoint, "supply": supply, "ripple": ripple}
    parser = argparse.ArgumentParser(prog="python3 -m dabra.converter")
    parser.add_argument("bench", choices=sorted(benches) + ["deck"])
    parser.add_argument("deck", nargs="?", choices=sorted(POSTS))
    arguments = parser.parse_args(argv)
    try:
        if arguments.bench == "deck":
            if not arguments.deck:
                raise SimulationError("deck needs a bench name")
            run_bench_deck(Part.from_environment(), arguments.deck)
        else:
            benches[arguments.bench](Part.from_environment())
    except (SimulationError, ValueError, OSError) as failure:
        print(f"{arguments.bench}: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
