#!/usr/bin/env bash
# Build the d_cosim library of tia_wake_seq with Verilator through ngspice's vlnggen.
#   rtl/build_cosim.sh [PROJECT_ROOT]
set -euo pipefail

root=$(cd "${1:-.}" && pwd)
rtl=$root/rtl
out=$root/build/cosim
vlnggen=${VLNGGEN:-/usr/local/share/ngspice/scripts/vlnggen}
library=tia_wake_seq_cosim.so

for f in "$rtl/tia_wake_seq.sv" "$rtl/tia_wake_seq_cosim.sv" "$vlnggen"; do
  [ -f "$f" ] || { echo "build_cosim: missing $f" >&2; exit 1; }
done
for tool in ngspice verilator g++; do
  command -v $tool > /dev/null || { echo "build_cosim: $tool is not installed" >&2; exit 1; }
done

# fresh build directory
rm -rf "$out"
mkdir -p "$out"
cd "$out"

# vlnggen names the library after the first argument that ends in .v, so the wrapper goes in
# through a .v link. Verilator parses every file as SystemVerilog by default.
ln -s "$rtl/tia_wake_seq_cosim.sv" tia_wake_seq_cosim.v

# vlnggen exits 0 even when Verilator or g++ fails, so success is judged by the library alone.
ngspice -b "$vlnggen" -- -Wall --top-module tia_wake_seq_cosim \
  tia_wake_seq_cosim.v "$rtl/tia_wake_seq.sv" < /dev/null > build.log 2>&1 || true

if [ ! -s "$library" ] || grep -qE '%(Error|Warning)' build.log; then
  echo "build_cosim: no $library, see $out/build.log" >&2
  grep -E '%(Error|Warning)|error' build.log | head -20 >&2 || tail -20 build.log >&2
  exit 1
fi
echo "build_cosim: $out/$library"
