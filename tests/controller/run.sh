#!/usr/bin/env bash
# Builds and runs the test_controller testbench: run.sh [BUILD_DIR]
set -euo pipefail

here="$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)"
root="$(cd "$here/../.." && pwd)"
build="${1:-$(mktemp -d "${TMPDIR:-/tmp}/test_controller.XXXXXX")}"
mkdir -p "$build"

for tool in iverilog vvp; do
    if ! command -v "$tool" >/dev/null; then
        echo "run.sh: $tool not found" >&2
        exit 2
    fi
done

iverilog -g2012 -Wall -o "$build/tb_test_controller.vvp" \
    "$root/rtl/test_controller.sv" "$here/tb_test_controller.sv"

# -N makes the testbench's $stop exit with status 1
status=0
vvp -N "$build/tb_test_controller.vvp" | tee "$build/tb_test_controller.log" || status=$?

summary="$(tail -n 1 "$build/tb_test_controller.log")"
if [[ ! "$summary" =~ ^[0-9]+\ passed,\ 0\ failed$ ]]; then
    echo "run.sh: no clean summary line" >&2
    exit 1
fi
exit "$status"
