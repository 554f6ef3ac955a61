#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh    The stock OpenROAD flow on the calibration logic
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")

# tools
for tool in openroad yosys klayout make; do
    command -v "$tool" >/dev/null || { echo "flow: $tool is not installed" >&2; exit 1; }
done
if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "flow: no OpenROAD flow at FLOW_HOME='${FLOW_HOME:-}'" >&2
    exit 1
fi

# run folder
rm -rf "$work"
mkdir -p "$work"

# Yosys's abc writes its temporary files under TMPDIR.
export TMPDIR=/tmp

if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES=1 finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "flow: the OpenROAD flow failed, see $work/flow.log" >&2
    exit 1
fi
