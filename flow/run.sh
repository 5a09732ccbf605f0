#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)

# tools
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "flow: no OpenROAD-flow-scripts at FLOW_HOME='${FLOW_HOME:-}'" >&2; exit 1; }
for tool in yosys openroad sta klayout timeout; do
    command -v "$tool" >/dev/null || { echo "flow: $tool is not on PATH" >&2; exit 1; }
done

work=$root/build/flow
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# abc hangs on a long TMPDIR when TERM is unset
export TMPDIR=/tmp
flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1
      YOSYS_EXE="$(command -v yosys)" OPENROAD_EXE="$(command -v openroad)" OPENSTA_EXE="$(command -v sta)")

if ! timeout 1200 "${flow[@]}" finish > flow.log 2>&1; then
    tail -n 40 flow.log >&2
    echo "flow: the stock flow failed or timed out, log in $work/flow.log" >&2
    exit 1
fi

# the figures file appears only when every figure was computed
figures=$work/figures.txt
if ! timeout 300 "${flow[@]}" run RUN_SCRIPT="$root/flow/figures.tcl" RUN_LOG_NAME_STEM=figures \
        CORNERS="slow fast typ" FIGURES="$figures" > figures.log 2>&1 || [ ! -s "$figures" ]; then
    tail -n 40 figures.log >&2
    echo "flow: the figures step failed, log in $work/figures.log" >&2
    exit 1
fi
cat "$figures"
