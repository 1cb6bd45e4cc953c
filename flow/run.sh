#!/usr/bin/env bash
# A sequencer through the stock OpenROAD flow on sky130hd, then its figures from the reports.
#   flow/run.sh [WORK_DIR]              tia_wake_seq (default build/flow)
#   flow/run.sh tia4_seq [WORK_DIR]     tia4_seq (default build/flow4)
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
design=tia_wake_seq
config=$root/flow/config.mk
default_work=$root/build/flow
if [ "${1:-}" = tia4_seq ]; then
  design=tia4_seq
  config=$root/flow/tia4_seq.mk
  default_work=$root/build/flow4
  shift
fi
work=$(mkdir -p "${1:-$default_work}" && cd "${1:-$default_work}" && pwd)
python=${PYTHON:-python3}

# tools and kit
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] \
  || { echo "flow: FLOW_HOME must point at the flow folder of OpenROAD-flow-scripts" >&2; exit 1; }
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib" ] \
  || { echo "flow: PDK_ROOT holds no sky130A standard-cell Liberty" >&2; exit 1; }
for tool in yosys openroad make "$python"; do
  command -v "$tool" > /dev/null || { echo "flow: $tool is not installed" >&2; exit 1; }
done

# Yosys's abc can hang on a long TMPDIR, so the flow always gets /tmp.
export TMPDIR=/tmp
export FLOW_HOME PDK_ROOT

# fresh run
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/flow.log"
if ! make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$config" \
    WORK_HOME="$work" FLOW_VARIANT=base finish > "$work/flow.log" 2>&1 < /dev/null; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow: the flow failed, see $work/flow.log" >&2
  exit 1
fi

cd "$root"
exec "$python" -m flow.report "$work" --platform sky130hd --design "$design"
