#!/usr/bin/env bash
# kalora_logic through the stock OpenROAD flow, then its slack and route figures
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)
work="$root/build/flow"
export FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"

# ORFS reads its variable table with PyYAML through PYTHON_EXE, which in this
# project may name KLayout's Python. Give it the python3 that CI installs into.
PYTHON_EXE=$(command -v python3)
export PYTHON_EXE

# ORFS does not remake its steps when its configuration or hooks change, so a
# change in flow/ or in the RTL starts the run afresh.
stamp=$(cat flow/* rtl/kalora_logic.sv | sha1sum | cut -d' ' -f1)
if [ "$(cat "$work/flow.sha1" 2>/dev/null)" != "$stamp" ]; then
    rm -rf "$work"
fi
mkdir -p "$work"
echo "$stamp" > "$work/flow.sha1"

# The flow's output goes to a log, so that stdout holds only the figures.
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" FLOW_VARIANT=base) > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "flow failed, see $work/flow.log" >&2
    exit 1
fi

python3 -m kalora.flow_report "$work"
