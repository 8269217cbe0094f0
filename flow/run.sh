#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${SIGNOFF_DIR:-${1:-$root/build/flow}}")
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

for tool in make yosys openroad klayout python3; do
  command -v "$tool" > /dev/null || { echo "flow: $tool is not on PATH" >&2; exit 1; }
done
test -n "${FLOW_HOME:-}" -a -f "${FLOW_HOME:-}/Makefile" || { echo "flow: no stock flow at FLOW_HOME" >&2; exit 1; }

# a stale report must never be read as this run's
mkdir -p "$work"
rm -rf "$work"/{logs,objects,reports,results}

make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 finish \
  > "$work/flow.log" 2>&1 || { tail -40 "$work/flow.log" >&2; echo "flow: make failed, see $work/flow.log" >&2; exit 1; }

cd "$root"
python3 -m komtrim.flowreport "$work"
