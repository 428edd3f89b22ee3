import argparse
import sys

from dabra.pulses import code, pulse_times, pulses_between, read_waveform, shortest_spacing


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dabra")
    commands = parser.add_subparsers(dest="command", required=True)
    count = commands.add_parser("code", help="code of one window from a wrdata file of spike")
    count.add_argument("file")
    count.add_argument("--start", type=float, required=True, help="window start (s)")
    count.add_argument("--stop", type=float, required=True, help="window stop (s)")
    count.add_argument("--threshold", type=float, default=0.6, help="crossing level (V)")
    count.add_argument("--vector", type=int, default=0, help="vector of the file, counted from 0")
    arguments = parser.parse_args(argv)

    try:
        time, voltage = read_waveform(arguments.file, arguments.vector)
        times = pulse_times(time, voltage, arguments.threshold)
        window_code = code(times, arguments.start, arguments.stop)
        pulses = pulses_between(times, arguments.start, arguments.stop)
        spacing = shortest_spacing(times)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"code = {window_code:.4f}")
    print(f"pulses = {pulses}")
    print(f"shortest_spacing_ns = {spacing * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
