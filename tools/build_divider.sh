#!/usr/bin/env bash
# Builds build/divider/divider.so, the Verilator library that d_cosim loads.
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
source="$root/rtl/divider.sv"
out="$root/build/divider"

command -v ngspice >/dev/null || { echo "ngspice is not on PATH" >&2; exit 1; }
command -v verilator >/dev/null || { echo "verilator is not on PATH" >&2; exit 1; }

# vlnggen names its output after a .v argument only and stops on stale headers,
# so the build starts from an empty folder with a .v copy of the source
rm -rf "$out"
mkdir -p "$out"
cp "$source" "$out/divider.v"
cd "$out"
ngspice -- vlnggen -Wall -j 1 --top-module divider divider.v >vlnggen.log 2>&1 || true

if [ ! -s divider.so ] || grep -q -e '%Error' -e '%Warning' vlnggen.log; then
    cat vlnggen.log >&2
    echo "divider.so was not built" >&2
    exit 1
fi
if grep -q -- '-march=native' vlnggen.log; then
    echo "the build used -march=native" >&2
    exit 1
fi
echo "$out/divider.so"
