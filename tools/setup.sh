#!/usr/bin/env bash
set -euo pipefail

# packages the benches and tests import
if ! command -v make >/dev/null || ! command -v patch >/dev/null; then
    apt-get update -qq
    apt-get install -y -qq make patch
fi
python3 -m pip install --quiet --no-cache-dir --disable-pip-version-check "numpy>=1.24" "pytest>=7" "matplotlib>=3.6"

for tool in ngspice iverilog yosys klayout openroad signoff; do
    command -v "$tool" >/dev/null || { echo "setup: $tool is not installed" >&2; exit 1; }
done
if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ] || [ ! -d "$FLOW_HOME/platforms/ihp-sg13g2" ]; then
    echo "setup: FLOW_HOME does not point at a flow with the ihp-sg13g2 platform" >&2
    exit 1
fi
