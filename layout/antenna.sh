#!/bin/sh
# Antenna rules of the kit's KLayout deck on a drawn layout: sh layout/antenna.sh CELL
set -eu

cell=${1:?usage: sh layout/antenna.sh CELL}
gds=build/layout/$cell.gds
python=${PYTHON_EXE:-python3}
run=${SIGNOFF_DIR:-build/antenna/$cell}
deck=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py

fail() {
  echo "antenna: $*" >&2
  exit 1
}
test -s "$gds" || fail "$gds is missing"
test -f "$deck" || fail "$deck is missing"
command -v timeout > /dev/null || fail "timeout not found"
mkdir -p "$run"
rm -f "$run"/*_antenna.lyrdb

# The deck exits with 1 for violations too, so we judge its log. Its thread count comes from
# --density_thr, even for the antenna rules.
timeout 900 "$python" "$deck" --path="$gds" --topcell="$cell" --run_dir="$run" --mp=1 --density_thr=1 \
  --antenna_only > "$run/antenna.log" 2>&1 || true
grep -q "Total DRC Run time" "$run/antenna.log" && ! grep -q Traceback "$run/antenna.log" ||
  fail "the deck did not finish, see $run/antenna.log"
set -- "$run"/*_antenna.lyrdb
test $# -eq 1 && test -s "$1" || fail "the deck left no report in $run"

count=$("$python" -c '
import sys
import klayout.rdb
database = klayout.rdb.ReportDatabase("")
database.load(sys.argv[1])
print(database.num_items())' "$1") || fail "$1 could not be read"
echo "antenna_violations = $count"
