#!/usr/bin/env bash
# Compiles the controller for ngspice d_cosim: build_cosim.sh [OUT_DIR], default build/cosim
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
out="${1:-$root/build/cosim}"
mkdir -p "$out"

iverilog -g2012 -Wall -s test_controller_cosim -o "$out/test_controller.vvp" \
    "$root/rtl/test_controller_cosim.sv" "$root/rtl/test_controller.sv"
echo "wrote $out/test_controller.vvp"
