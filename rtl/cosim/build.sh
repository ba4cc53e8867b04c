#!/usr/bin/env bash
# Build the d_cosim library of the logic wrapper: build.sh OUTDIR [VERILATOR_OPTIONS...]
set -euo pipefail

if [ $# -lt 1 ]; then
  echo "usage: $0 OUTDIR [VERILATOR_OPTIONS...]" >&2
  exit 2
fi

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
rtl=$(dirname "$here")
mkdir -p "$1"
out=$(cd "$1" && pwd)
shift
obj="$out/synth_cosim_obj"

# tools
for tool in verilator ngspice make g++; do
  command -v "$tool" >/dev/null || { echo "build.sh: $tool not found" >&2; exit 1; }
done
ngspice_src=$(dirname "$(command -v ngspice)")/../share/ngspice/scripts/src
ngspice_src=${NGSPICE_COSIM_INCLUDE:-$ngspice_src}
if [ ! -f "$ngspice_src/ngspice/cosim.h" ]; then
  echo "build.sh: ngspice/cosim.h not found under $ngspice_src" >&2
  exit 1
fi

# Verilate the wrapper and our shim
rm -rf "$obj"
verilator --cc --no-timing -Wno-fatal \
  --Mdir "$obj" --prefix Vlng --top-module synth_cosim \
  -CFLAGS -fPIC -CFLAGS "-I$ngspice_src" \
  "$@" \
  "$rtl"/synth_*.sv \
  "$here/synth_cosim.sv" "$here/cosim_shim.cpp"

# vector widths for the shim
in_msb=$(sed -n 's/.*VL_IN[0-9]*(&in_vec,\([0-9]*\),0).*/\1/p' "$obj/Vlng.h")
out_msb=$(sed -n 's/.*VL_OUT[0-9]*(&out_vec,\([0-9]*\),0).*/\1/p' "$obj/Vlng.h")
if [ -z "$in_msb" ] || [ -z "$out_msb" ] || [ "$out_msb" -gt 63 ] || [ "$in_msb" -gt 63 ]; then
  echo "build.sh: in_vec and out_vec must be single vectors of at most 64 bits" >&2
  exit 1
fi
printf '#define IN_MSB %s\n#define OUT_MSB %s\n' "$in_msb" "$out_msb" > "$obj/cosim_widths.h"

# compile and link
make -s -C "$obj" -f Vlng.mk libVlng
g++ -shared -o "$out/synth_cosim.so" \
  -Wl,--whole-archive "$obj/libVlng.a" -Wl,--no-whole-archive "$obj/libverilated.a" -pthread

echo "built $out/synth_cosim.so (in_vec $((in_msb + 1)) bits, out_vec $((out_msb + 1)) bits)"
