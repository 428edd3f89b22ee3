#!/usr/bin/env bash
set -euo pipefail

# packages the benches and tests import
if ! command -v make >/dev/null || ! command -v patch >/dev/null; then
    apt-get update -qq
    apt-get install -y -qq make patch
fi
python3 -m pip install --quiet --no-cache-dir --disable-pip-version-check "numpy>=1.24" "pytest>=7"

for tool in ngspice iverilog yosys klayout signoff; do
    command -v "$tool" >/dev/null || { echo "setup: $tool is not installed" >&2; exit 1; }
done
