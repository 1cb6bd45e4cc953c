#!/usr/bin/env bash
# Build the d_cosim library of a sequencer with Verilator through ngspice's vlnggen.
#   rtl/build_cosim.sh [PROJECT_ROOT] [tia_wake_seq|tia4_seq]
set -euo pipefail

root=$(cd "${1:-.}" && pwd)
design=${2:-tia_wake_seq}
rtl=$root/rtl
out=$root/build/cosim
work=$out/$design
vlnggen=${VLNGGEN:-/usr/local/share/ngspice/scripts/vlnggen}
wrapper=${design}_cosim
library=$wrapper.so

# sources, wrapper first, and the input ports in the order that the decks assume
case "$design" in
  tia_wake_seq)
    sources=("$rtl/tia_wake_seq_cosim.sv" "$rtl/tia_wake_seq.sv")
    inputs="din" ;;
  tia4_seq)
    sources=("$rtl/tia4_seq_cosim.sv" "$rtl/tia4_seq.sv" "$rtl/tia_wake_seq.sv")
    inputs="din_high din_low" ;;
  *) echo "build_cosim: unknown design '$design'" >&2; exit 2 ;;
esac

for f in "${sources[@]}" "$vlnggen"; do
  [ -f "$f" ] || { echo "build_cosim: missing $f" >&2; exit 1; }
done
for tool in ngspice verilator g++; do
  command -v $tool > /dev/null || { echo "build_cosim: $tool is not installed" >&2; exit 1; }
done

# fresh build directory for this design alone
rm -rf "$work" "$out/$library"
mkdir -p "$work"
cd "$work"

# vlnggen names the library after the first argument that ends in .v, so the wrapper goes in
# through a .v link. Verilator parses every file as SystemVerilog by default.
ln -s "${sources[0]}" "$wrapper.v"

# vlnggen exits 0 even when Verilator or g++ fails, so success is judged by the library alone.
ngspice -b "$vlnggen" -- -Wall --top-module "$wrapper" \
  "$wrapper.v" "${sources[@]:1}" < /dev/null > build.log 2>&1 || true

if [ ! -s "$library" ] || grep -qE '%(Error|Warning)' build.log; then
  echo "build_cosim: no $library, see $work/build.log" >&2
  grep -E '%(Error|Warning)|error' build.log | head -20 >&2 || tail -20 build.log >&2
  exit 1
fi
# vlnggen's shim reaches a bit by shifting an int, so a port over 32 bits loses bits silently.
headers=$(find "$work" -name inputs.h -printf '%h\n' | head -n 1)
[ -n "$headers" ] || { echo "build_cosim: vlnggen left no inputs.h in $work" >&2; exit 1; }
if awk -F '[(,)]' '/^VL_DATA/ && ($4 > 31 || $5 != 0) { wide = 1 } END { exit !wide }' \
    "$headers/inputs.h" "$headers/outputs.h" "$headers/inouts.h"; then
  echo "build_cosim: a port of $wrapper is wider than 32 bits or starts above bit 0" >&2
  exit 1
fi
order=$(awk -F '[(,)]' '/^VL_DATA/ { printf "%s%s", sep, $3; sep = " " }' "$headers/inputs.h")
if [ "$order" != "$inputs" ]; then
  echo "build_cosim: vlnggen takes the inputs of $wrapper as '$order', the decks as '$inputs'" >&2
  exit 1
fi

mv "$library" "$out/$library"
echo "build_cosim: $out/$library"
