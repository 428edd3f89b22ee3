"""Datasheet plots: code against input, INL and DNL from the model ramps, and the core's waveforms.

Each run folder is searched for its own ramp_trimmed.txt or waveforms.txt. Where a folder holds one
per corner, the one under a folder named after the corner is taken.
"""
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dabra.linearity import read_ramp as linearity_ramp  # noqa: E402
from dabra.pulses import read_waveforms  # noqa: E402

CORNERS = ("tt", "slow", "fast")
LINEARITY_CORNERS = ("slow", "fast")
SIZE = (8, 5)
DPI = 100


def find_one(folder, name, corner=None):
    """The one file called name under folder, narrowed to the corner's folder where there are several."""
    folder = Path(folder)
    if not folder.is_dir():
        raise FileNotFoundError(f"{folder}: no such run folder")
    found = sorted(folder.rglob(name))
    if len(found) > 1 and corner:
        found = [path for path in found if corner in path.relative_to(folder).parts[:-1]]
    if len(found) != 1:
        raise FileNotFoundError(f"{folder}: {len(found)} files called {name}{f' for {corner}' if corner else ''}, one needed")
    return found[0]


def read_ramp(path):
    """Window start (s), mean input (A) and latched code of each window of a model ramp."""
    starts, currents, codes = linearity_ramp(path)
    if len(starts) < 10:
        raise ValueError(f"{path}: {len(starts)} windows, 10 or more needed")
    return starts, currents, codes


def plot_codes(ramps, out):
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner, (_, currents, codes) in ramps.items():
        axes.step(currents * 1e9, codes, where="post", label=corner, linewidth=1)
    axes.set_xlabel("input current (nA)")
    axes.set_ylabel("latched code")
    axes.set_title("Latched code against input, trimmed model")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def plot_linearity(results, out):
    import matplotlib.pyplot as plt
    figure, (inl_axes, dnl_axes) = plt.subplots(2, 1, figsize=SIZE, dpi=DPI, sharex=True)
    for corner, result in results.items():
        inl, dnl = np.asarray(result.inl), np.asarray(result.dnl)
        inl_axes.plot(np.arange(1, len(inl) + 1), inl, label=f"{corner}, {result.inl_max:.2f} LSB", linewidth=1)
        dnl_axes.plot(np.arange(1, len(dnl) + 1), dnl, label=f"{corner}, {result.dnl_max:.2f} LSB", linewidth=1)
    inl_axes.set_ylabel("INL (LSB)")
    dnl_axes.set_ylabel("DNL (LSB)")
    dnl_axes.set_xlabel("code")
    inl_axes.set_title("Linearity over a 0 to 1 uA ramp, trimmed model")
    for axes in (inl_axes, dnl_axes):
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize="small")
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def plot_waveforms(path, out):
    import matplotlib.pyplot as plt
    time, traces = read_waveforms(path)
    if len(traces) != 4:
        raise ValueError(f"{path}: {len(traces)} vectors, expected mem, spike, rst and the pump gate")
    labels = ("mem (V)", "spike (V)", "rst (V)", "pump gate (V)")
    figure, panels = plt.subplots(4, 1, figsize=SIZE, dpi=DPI, sharex=True)
    for panel, trace, label in zip(panels, traces, labels):
        panel.plot((time - time[0]) * 1e9, trace, linewidth=1)
        panel.set_ylabel(label, fontsize="small")
        panel.grid(True, alpha=0.3)
    panels[0].set_title("Trimmed core at 500 nA, typical corner, after settling")
    panels[-1].set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def corner_folders(pairs):
    folders = {}
    for pair in pairs:
        corner, separator, folder = pair.partition("=")
        if not separator or corner not in CORNERS:
            raise ValueError(f"--ramp {pair}: expected CORNER=FOLDER with CORNER one of {', '.join(CORNERS)}")
        folders[corner] = folder
    missing = [corner for corner in CORNERS if corner not in folders]
    if missing:
        raise ValueError(f"no ramp for {', '.join(missing)}")
    return folders


def ramp_plots(pairs, out):
    from dabra.linearity import linearity

    folders = corner_folders(pairs)
    ramps = {corner: read_ramp(find_one(folders[corner], "ramp_trimmed.txt", corner)) for corner in CORNERS}
    results = {}
    for corner in LINEARITY_CORNERS:
        _, currents, codes = ramps[corner]
        results[corner] = linearity(currents, codes)
        print(f"inl_max_{corner}_lsb = {results[corner].inl_max:.4g}")
        print(f"dnl_max_{corner}_lsb = {results[corner].dnl_max:.4g}")
    plot_codes(ramps, out / "code_input.png")
    plot_linearity(results, out / "linearity.png")
    return [out / "code_input.png", out / "linearity.png"]


def main(argv=None):
    # the ramps of all three corners go together, and the waveforms may be drawn on their own
    parser = argparse.ArgumentParser(prog="python3 tools/plots.py")
    parser.add_argument("--ramp", action="append", default=[], metavar="CORNER=FOLDER")
    parser.add_argument("--waveforms", metavar="FOLDER")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    arguments = parser.parse_args(argv)
    try:
        if not arguments.ramp and not arguments.waveforms:
            raise ValueError("nothing to plot: name the model's ramps, the waveform run or both")
        import matplotlib
        matplotlib.use("Agg")

        out = Path(arguments.out)
        out.mkdir(parents=True, exist_ok=True)
        written = []
        waveforms = find_one(arguments.waveforms, "waveforms.txt") if arguments.waveforms else None
        if arguments.ramp:
            written += ramp_plots(arguments.ramp, out)
        if waveforms:
            plot_waveforms(waveforms, out / "waveforms.png")
            written.append(out / "waveforms.png")
    except (OSError, ValueError, ImportError) as failure:
        print(f"plots: {failure}", file=sys.stderr)
        return 1
    for path in written:
        print(f"plots: wrote {path}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
