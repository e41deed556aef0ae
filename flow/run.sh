#!/usr/bin/env bash
# kb_trim through the stock ORFS flow: flow/run.sh [WORK_DIR] [TARGET] [VARIABLE=VALUE ...]
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
target=${2:-finish}
shift $(( $# < 2 ? $# : 2 ))

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "error: FLOW_HOME does not hold OpenROAD-flow-scripts" >&2
    exit 1
fi

mkdir -p "$work"
exec make --no-print-directory -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" "$target" "$@"
