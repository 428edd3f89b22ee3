#!/usr/bin/env bash
# one run outside CI: tools/run_outside.sh NAME signoff sim ARGS...
# the run's figures are read later by tools/collect_runs.py, so a failed run is kept, not hidden
set -uo pipefail
name=$1
shift
run=build/runs/$name
rm -rf "$run"
mkdir -p "$run"
echo "$* --out $run/out" > "$run/command.txt"
git describe --always --dirty > "$run/commit.txt"
"$@" --out "$run/out" > "$run/sim.log" 2>&1
echo $? > "$run/exit.txt"
tail -3 "$run/sim.log"
