import os
import sys
from pathlib import Path


def ngspice_cpu_seconds(pid):
    """User and system CPU of the nearest ngspice among pid and its ancestors."""
    ticks = os.sysconf("SC_CLK_TCK")
    for _ in range(8):
        stat = Path(f"/proc/{pid}/stat").read_text()
        name = stat[stat.index("(") + 1:stat.rindex(")")]
        fields = stat[stat.rindex(")") + 2:].split()
        if name == "ngspice":
            return (int(fields[11]) + int(fields[12])) / ticks
        pid = int(fields[1])
        if pid <= 1:
            break
    raise RuntimeError("not started from ngspice")


if __name__ == "__main__":
    try:
        print(f"cpu_s = {ngspice_cpu_seconds(os.getppid()):.1f}")
    except (OSError, RuntimeError, ValueError) as error:
        print(f"ngspice_cpu: {error}", file=sys.stderr)
        sys.exit(1)
