#!/usr/bin/env bash
set -euo pipefail

cd "$(dirname "$0")/.."
mkdir -p build/rtl

iverilog -g2012 -Wall -s dabra_ctrl_cosim -o build/rtl/dabra_ctrl_cosim.vvp \
  rtl/dabra_ctrl_cosim.sv rtl/dabra_ctrl.sv
