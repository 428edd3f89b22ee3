import re
import sys
from collections import defaultdict
from pathlib import Path

CPU = re.compile(r"^cpu_s = ([0-9.]+)\s*$", re.MULTILINE)


def bench_cpu(spec):
    """CPU seconds and run counts of each bench, from the cpu_s lines in its run logs."""
    seconds = defaultdict(float)
    runs = defaultdict(int)
    unrecorded = defaultdict(int)
    for log in sorted(spec.glob("*/*/*.log")):
        if log.name not in ("command.log", "run.log"):
            continue
        bench = log.parent.parent.name
        figures = CPU.findall(log.read_text(errors="replace"))
        runs[bench] += 1
        if figures:
            seconds[bench] += sum(float(figure) for figure in figures)
        else:
            unrecorded[bench] += 1
    return seconds, runs, unrecorded


def main(argv):
    if len(argv) != 1:
        print("usage: python3 tools/cpu_report.py build/signoff/NAME", file=sys.stderr)
        return 2
    spec = Path(argv[0]) / "spec"
    seconds, runs, unrecorded = bench_cpu(spec)
    if not runs:
        print(f"cpu_report: no bench logs under {spec}", file=sys.stderr)
        return 1
    print(f"{'bench':<12} {'runs':>5} {'cpu min':>8}  unrecorded runs")
    for bench in sorted(runs):
        print(f"{bench:<12} {runs[bench]:>5} {seconds[bench] / 60:>8.1f}  {unrecorded[bench] or ''}")
    print(f"{'all':<12} {sum(runs.values()):>5} {sum(seconds.values()) / 60:>8.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
