import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

from dabra.converter import report_cpu

ROOT = Path(__file__).resolve().parent.parent
PLATFORM = "ihp-sg13g2"
DESIGN = "dabra_ctrl"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
# OpenSTA's worst slack with no constrained path
UNTIMED = 1e6


class FlowError(Exception):
    pass


def read_slack(text):
    found = {}
    for check in ("setup", "hold"):
        values = re.findall(rf"^{check}_slack_ns\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(values) != 1:
            raise FlowError(f"{check} slack printed {len(values)} times")
        try:
            value = float(values[0])
        except ValueError:
            raise FlowError(f"{check} slack {values[0]} is not a number") from None
        if not abs(value) < UNTIMED:
            raise FlowError(f"{check} slack {values[0]} means that no path is timed")
        found[check] = value
    return min(found.values())


def read_route_violations(report, metrics):
    entries = re.findall(r"^\s*violation type:", report, re.MULTILINE)
    try:
        final = json.loads(metrics)["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError):
        raise FlowError("the route metrics hold no final violation count") from None
    if not isinstance(final, int) or isinstance(final, bool) or final < 0:
        raise FlowError(f"route violation count {final!r} is not a count")
    if final != len(entries):
        raise FlowError(f"route metrics give {final} violations and the report lists {len(entries)}")
    return final


def run(command, folder, log, environment=None):
    with open(folder / log, "w") as output:
        result = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                env=environment)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} stopped with code {result.returncode}, see {log}")
    return (folder / log).read_text()


def flow(folder):
    home = os.environ.get("FLOW_HOME")
    if not home or not Path(home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the flow")
    platform = Path(home, "platforms", PLATFORM)
    settings = [f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"WORK_HOME={folder}",
                f"DABRA_ROOT={ROOT}", f"FLOW_HOME={home}"]
    # the flow repairs at the same two Liberty files that the slack is read at
    settings += [f"{corner.upper()}_LIB_FILES={platform / 'lib' / liberty}"
                 for corner, liberty in LIBERTY.items()]
    run(["make", "-C", home] + settings, folder, "flow.log")

    results = folder / "results" / PLATFORM / DESIGN / "base"
    reports = folder / "reports" / PLATFORM / DESIGN / "base"
    logs = folder / "logs" / PLATFORM / DESIGN / "base"
    for needed in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not (results / needed).is_file():
            raise FlowError(f"the flow left no {needed}")

    figures = {}
    for corner, liberty in LIBERTY.items():
        environment = dict(os.environ, FLOW_LIBERTY=str(platform / "lib" / liberty),
                           FLOW_RESULTS=str(results), DABRA_ROOT=str(ROOT))
        text = run(["openroad", "-no_init", "-exit", str(ROOT / "flow" / "slack.tcl")],
                   folder, f"slack_{corner}.log", environment)
        figures[f"slack_{corner}_ns"] = read_slack(text)

    report = reports / "5_route_drc.rpt"
    metrics = logs / "5_2_route.json"
    for needed in (report, metrics):
        if not needed.is_file():
            raise FlowError(f"the flow left no {needed.name}")
    figures["route_violations"] = read_route_violations(report.read_text(), metrics.read_text())
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dabra.flow")
    parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    status = 0
    try:
        for name, value in flow(folder).items():
            print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    except (FlowError, OSError) as failure:
        print(f"flow: {failure}", file=sys.stderr)
        status = 1
    report_cpu()
    return status


if __name__ == "__main__":
    sys.exit(main())
