#!/usr/bin/env bash
# Icarus runs of the sequencer benches, as signoff and make run them.
#   rtl/tb/run.sh seq_bench|seq_reset|seq4_bench|seq4_reset [WORK_DIR]
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
bench=${1:?usage: rtl/tb/run.sh seq_bench|seq_reset|seq4_bench|seq4_reset [WORK_DIR]}
single=("$root/rtl/tia_wake_seq.sv")
four=("$root/rtl/tia4_seq.sv" "$root/rtl/tia_wake_seq.sv")
case "$bench" in
  seq_bench) top=tia_wake_seq_tb; sources=("${single[@]}"); figures="failures checks" ;;
  seq_reset) top=tia_wake_seq_reset_tb; sources=("${single[@]}"); figures="unknown_outputs" ;;
  seq4_bench) top=tia4_seq_tb; sources=("${four[@]}"); figures="failures checks" ;;
  seq4_reset) top=tia4_seq_reset_tb; sources=("${four[@]}"); figures="unknown_outputs" ;;
  *) echo "run.sh: unknown bench '$bench'" >&2; exit 2 ;;
esac
work=${2:-${SIGNOFF_DIR:-$root/build/seq/$bench}}

for tool in iverilog vvp; do
  command -v $tool > /dev/null || { echo "run.sh: $tool is not installed" >&2; exit 1; }
done
mkdir -p "$work"
cd "$work"

iverilog -g2012 -Wall -Wno-timescale -o "$bench.vvp" -s "$top" \
  "${sources[@]}" "$root/rtl/tb/$top.sv" > compile.log 2>&1 \
  || { cat compile.log >&2; echo "run.sh: $top did not compile" >&2; exit 1; }
vvp -n "$bench.vvp" > sim.log 2>&1 || { cat sim.log >&2; echo "run.sh: vvp failed" >&2; exit 1; }
cat sim.log

# The bench must have reached its summary.
for figure in $figures; do
  grep -Eq "^$figure = [0-9]+$" sim.log || { echo "run.sh: $top printed no $figure" >&2; exit 1; }
done
