#!/usr/bin/env bash
# Build the logic's d_cosim model with ngspice's vlnggen and Verilator
set -euo pipefail

ROOT=$(cd "$(dirname "$0")/.." && pwd)
OUT=${COSIM_DIR:-$ROOT/build/cosim}
VLNGGEN=${VLNGGEN:-/usr/local/share/ngspice/scripts/vlnggen}
export TMPDIR=/tmp

# Presets, overridable from the environment
BAND=${BAND:-4}
ICP_TABLE=${ICP_TABLE:-"8 7 7 7 7 7 7 7"}
X=${X:-0.6}
NINT=${NINT:-10}
FRAC=${FRAC:-699051}
FRAC_EN=${FRAC_EN:-1}
DITHER_EN=${DITHER_EN:-1}
LMS_EN=${LMS_EN:-1}
MU_CAL=${MU_CAL:-12}
MU_TRACK=${MU_TRACK:-16}
REPORT=${REPORT:-64}
INVERT=${INVERT:-1}

# Convert x to unsigned 1.15
X_CODE=$(python3 -c "import sys; v = round(float(sys.argv[1]) * 32768); assert 0 <= v < 65536, 'x out of range'; print(v)" "$X")

# Spread the pump code table, ICP0 first
read -r -a ICP <<< "$ICP_TABLE"
if [ "${#ICP[@]}" -ne 8 ]; then
  echo "build_cosim: ERROR: ICP_TABLE needs 8 codes, got '$ICP_TABLE'"
  exit 1
fi
ICP_FLAGS=()
for i in 0 1 2 3 4 5 6 7; do
  ICP_FLAGS+=("-GICP$i=${ICP[$i]}")
done

echo "build_cosim: band $BAND, icp table $ICP_TABLE, x $X ($X_CODE), nint $NINT, frac $FRAC into $OUT"
rm -rf "$OUT"
mkdir -p "$OUT"
cd "$OUT"

# Keep the sources out of the object folder, vlnggen names the model after the first .v file
cp "$ROOT"/rtl/isletclk_cosim.v "$ROOT"/rtl/isletclk_*.sv .
SOURCES=$(ls isletclk_*.sv)

ngspice -b "$VLNGGEN" -- --top-module isletclk_cosim -O3 \
  -GBAND="$BAND" "${ICP_FLAGS[@]}" -GX_PRESET="$X_CODE" -GNINT="$NINT" -GFRAC="$FRAC" \
  -GFRAC_EN="$FRAC_EN" -GDITHER_EN="$DITHER_EN" -GLMS_EN="$LMS_EN" \
  -GMU_CAL="$MU_CAL" -GMU_TRACK="$MU_TRACK" -GINVERT="$INVERT" -GREPORT="$REPORT" \
  isletclk_cosim.v $SOURCES > vlnggen.log 2>&1 || true

# vlnggen exits 0 on a failed build, so judge by the library and the port order
if [ ! -f isletclk_cosim.so ]; then
  tail -30 vlnggen.log
  echo "build_cosim: ERROR: isletclk_cosim.so was not built (see $OUT/vlnggen.log)"
  exit 1
fi

EXPECTED=$'VL_DATA(8,in,3,0)\nVL_DATA(,out2,31,0)\nVL_DATA(,out1,31,0)\nVL_DATA(,out0,31,0)'
FOUND=$(grep -h VL_DATA isletclk_cosim_obj_dir/inputs.h isletclk_cosim_obj_dir/outputs.h)
if [ "$FOUND" != "$EXPECTED" ]; then
  echo "$FOUND"
  echo "build_cosim: ERROR: port order of the model differs from in[3:0], out2, out1, out0"
  exit 1
fi

echo "build_cosim: built $OUT/isletclk_cosim.so, ports in[3:0] out2[31:0] out1[31:0] out0[31:0]"
