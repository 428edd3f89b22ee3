import sys

from dabra.converter import FIGURE, Part, SimulationError, bench_deck, report_cpu, run_ngspice

PROBE = "vloopprobe"


def insert_probe(netlist, cell="nc_conveyor", device="xbo", node="pd"):
    """Copy of the netlist with a 0 V source in series with one device's gate, for ac injection."""
    lines = netlist.splitlines()
    inside = False
    hits = []
    for index, line in enumerate(lines):
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
        elif inside and words and words[0].lower().startswith(".ends"):
            inside = False
        elif inside and words and words[0].lower() == device:
            hits.append(index)
    if len(hits) != 1:
        raise SimulationError(f"{device} found {len(hits)} times in {cell}")
    words = lines[hits[0]].split()
    if words[2] != node:
        raise SimulationError(f"{device} has its gate on {words[2]}, not {node}")
    words[2] = f"{node}_probe"
    lines[hits[0]] = " ".join(words)
    lines.insert(hits[0] + 1, f"{PROBE} {node}_probe {node} 0")
    return "\n".join(lines) + "\n"


def main():
    try:
        part = Part.from_environment()
        probed = part.folder / "cells_probe.spice"
        probed.write_text(insert_probe(part.netlist.read_text()))
        output = run_ngspice(part.folder, bench_deck(part, "stability", probed), "stability")
        figures = [line.strip() for line in output.splitlines() if FIGURE.match(line)]
        if not figures:
            raise SimulationError(f"no figures, see {part.folder / 'stability.log'}")
    except (SimulationError, OSError) as failure:
        print(f"stability: {failure}", file=sys.stderr)
        return 1
    finally:
        report_cpu()
    print("\n".join(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
