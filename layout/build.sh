#!/bin/sh
# ==============================================================================
# build.sh  GDS of huia_core or one of its subcircuits
# ==============================================================================
# Usage: layout/build.sh [output folder] [cell], defaults build/lay huia_core

set -e
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
ROOT=$(cd "$(dirname "$0")/.." && pwd)
OUT=${1:-$ROOT/build/lay}
CELL=${2:-huia_core}

mkdir -p "$OUT"
cd "$OUT"
rm -f "$CELL.gds"
HUIA_CELL=$CELL magic -dnull -noconsole \
    -rcfile "$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc" \
    "$ROOT/layout/huia_core.tcl" </dev/null >"$CELL.log" 2>&1
grep '^AREA' "$CELL.log"
test -s "$CELL.gds"
"${PYTHON_EXE:-python3}" "$ROOT/layout/resistor_marks.py" "$CELL.gds"
