import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from dabra.converter import report_cpu

ROOT = Path(__file__).resolve().parent.parent

BENCHES = {
    "window": ("dabra_ctrl_tb", ["rtl/dabra_ctrl_tb.sv", "rtl/dabra_ctrl_scoreboard.sv",
                                 "rtl/dabra_ctrl.sv", "rtl/dabra_model.sv"]),
    "reset": ("dabra_ctrl_reset_tb", ["rtl/dabra_ctrl_reset_tb.sv", "rtl/dabra_ctrl_scoreboard.sv",
                                      "rtl/dabra_ctrl.sv"]),
}
FIGURES = ("failures", "unknown_outputs")


class BenchError(Exception):
    pass


def read_counts(text, names=FIGURES):
    counts = {}
    for name in names:
        found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"{name} printed {len(found)} times")
        if not re.fullmatch(r"\d+", found[0]):
            raise BenchError(f"{name} = {found[0]} is not a count")
        counts[name] = int(found[0])
    return counts


def run(command, folder, log):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} stopped with code {result.returncode}, see {log}")
    return result.stdout


def run_bench(name, folder):
    top, sources = BENCHES[name]
    for source in sources:
        if not (ROOT / source).is_file():
            raise BenchError(f"{source} is missing")
    image = folder / f"{name}.vvp"
    run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image)]
        + [str(ROOT / source) for source in sources], folder, f"{name}_build.log")
    output = run(["vvp", "-n", str(image)], folder, f"{name}.log")
    if "$finish called" not in (folder / f"{name}.log").read_text():
        raise BenchError(f"{name} bench did not reach its end")
    return read_counts(output)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dabra.logic")
    parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    status = 0
    try:
        totals = dict.fromkeys(FIGURES, 0)
        for name in BENCHES:
            counts = run_bench(name, folder)
            for figure in FIGURES:
                print(f"{name}_{figure} = {counts[figure]}")
                totals[figure] += counts[figure]
        for figure in FIGURES:
            print(f"{figure} = {totals[figure]}")
    except (BenchError, OSError) as failure:
        print(f"logic: {failure}", file=sys.stderr)
        status = 1
    report_cpu()
    return status


if __name__ == "__main__":
    sys.exit(main())
