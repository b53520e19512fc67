#!/bin/sh
# Routed logic blocks, their DRC, and the timing of each block and of their assembly with rds_retain
set -eu

test -f rtl/rds_logic.sv || { echo "flow/run.sh runs from the project's root" >&2; exit 1; }
: "${FLOW_HOME:?FLOW_HOME is not set}" "${PDK_ROOT:?PDK_ROOT is not set}" "${PYTHON_EXE:?PYTHON_EXE is not set}"
for tool in yosys openroad sta make timeout python3; do
  command -v $tool > /dev/null || { echo "$tool not found" >&2; exit 1; }
done

root=$(pwd)
blocks="rds_ctrl rds_recover rds_encoder rds_keep"
platform=$FLOW_HOME/platforms/ihp-sg13g2
slow_lib=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
fast_lib=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
typ_lib=$platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib
drc_deck=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py

# rds_retain for the assembled timing, from scripts/retain_liberty.py
for file in flow/rds_retain_slow.lib flow/rds_retain_fast.lib flow/rds_retain.v; do
  test -f $file || { echo "flow: $file is missing, see make retain-liberty" >&2; exit 1; }
done

# Yosys's abc hangs with a long TMPDIR or without TERM. The ORFS make must not see a calling make's flags.
export TMPDIR=/tmp TERM="${TERM:-dumb}" PROJECT_ROOT="$root" NUM_CORES=1
unset MAKEFLAGS MFLAGS MAKELEVEL

# Under signoff the flow works in the run's own folder
work=${SIGNOFF_DIR:-build}/flow
rm -rf $work
mkdir -p $work
work=$(cd $work && pwd)

fail() {
  echo "flow: $*" >&2
  exit 1
}

# Items in a DRC result database
drc_items() {
  "$PYTHON_EXE" -c '
import sys
import klayout.rdb
database = klayout.rdb.ReportDatabase("")
database.load(sys.argv[1])
print(database.num_items())' "$1"
}

# The deck exits with 1 for violations too, so we judge its log
kit_drc() {
  drc_dir=$1
  shift
  mkdir -p $drc_dir
  timeout 900 "$PYTHON_EXE" $drc_deck --path=$gds --topcell=$block --run_dir=$drc_dir --mp=1 --density_thr=1 \
    "$@" > $drc_dir/run.log 2>&1 || true
  grep -q "Total DRC Run time" $drc_dir/run.log && ! grep -q Traceback $drc_dir/run.log ||
    fail "$block: the kit's DRC did not finish, see $drc_dir/run.log"
}

# One block from RTL to GDS, its kept cells and antennas, and the kit's DRC on its GDS
block_flow() {
  block=$1
  dir=$work/$block
  results=$dir/results/ihp-sg13g2/$block/base
  gds=$results/6_final.gds
  mkdir -p $dir/check

  yosys -q -l $dir/kept.log -p "read_liberty -lib $typ_lib; read_slang rtl/$block.sv --top $block;
    hierarchy -top $block; write_json $dir/rtl.json" > /dev/null || fail "$block: RTL not read"
  python3 flow/kept.py $dir/rtl.json $block > $dir/kept.txt

  (cd $dir && BLOCK=$block KEPT_LIST=$dir/kept.txt KEPT_RECORD=$dir/kept_record.txt \
    timeout 1200 make -f $FLOW_HOME/Makefile DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=. > flow.log 2>&1) ||
    fail "$block: the flow stopped, see $dir/flow.log"

  BLOCK_RESULTS=$results BLOCK_OUT=$dir/check KEPT_RECORD=$dir/kept_record.txt \
    timeout 300 openroad -no_init -exit flow/check_block.tcl > $dir/check/check.log 2>&1 ||
    fail "$block: the check of the routed block failed, see $dir/check/check.log"

  # The kit's density rules hold for the whole chip after its fill, so a block runs them apart
  kit_drc $dir/drc --no_density
  kit_drc $dir/density --density_only
  drc_items $dir/drc/6_final_${block}_full.lyrdb > $dir/check/kit_drc.txt
  drc_items $dir/density/6_final_${block}_density.lyrdb > $dir/check/density.txt
}

# FLOW_JOBS blocks at a time, all of them unless it is set
jobs=${FLOW_JOBS:-$(echo $blocks | wc -w)}
pids=""
status=0
for block in $blocks; do
  if test $(echo $pids | wc -w) -ge $jobs; then
    set -- $pids
    wait $1 || status=1
    shift
    pids="$*"
  fi
  block_flow $block &
  pids="$pids $!"
done
for pid in $pids; do
  wait $pid || status=1
done
test $status -eq 0 || fail "a block did not finish"

# Assembled netlist, joined as rtl/rds_logic.sv joins the blocks, and timed with flow/rds_top.v
netlists=""
for block in $blocks; do
  netlists="$netlists $work/$block/results/ihp-sg13g2/$block/base/6_final.v"
done
yosys -q -l $work/rds_logic.log -p "read_liberty -lib $typ_lib; read_verilog -lib $netlists;
  read_slang rtl/rds_logic.sv --top rds_logic; hierarchy -check -top rds_logic;
  write_verilog -noattr $work/rds_logic.v" > /dev/null || fail "the assembled netlist was not written"

for design in $blocks rds_top; do
  for corner in slow fast; do
    out=$work/sta/$design/$corner
    mkdir -p $out
    lib=$slow_lib
    test $corner = fast && lib=$fast_lib
    retain_lib=flow/rds_retain_$corner.lib
    STA_DESIGN=$design STA_WORK=$work STA_OUT=$out STA_LIBERTY=$lib STA_RETAIN_LIBERTY=$retain_lib \
      timeout 300 sta -no_splash -exit flow/sta.tcl > $out/sta.log 2>&1 ||
      fail "$design at $corner: timing failed, see $out/sta.log"
  done
done

number() {
  echo "$1" | grep -Eqx -- '-?[0-9]+(\.[0-9]+)?' || fail "$2: no number in $3"
  echo "$1"
}

field() {
  test -f "$2" || fail "$2 is missing"
  value=$(awk -v name="$1" '$1 == name { print $2 }' "$2")
  number "$value" "$1" "$2"
}

figures=$work/figures.txt
: > $figures
violations=0
for block in $blocks; do
  dir=$work/$block
  kept=$(wc -l < $dir/kept.txt)
  test "$(field kept $dir/check/block.txt)" -eq $kept || fail "$block: kept cells missing from the check"
  test "$(field kept_changes $dir/check/block.txt)" -eq 0 ||
    fail "$block: kept cells changed, see $dir/check/check.log"
  route=$dir/logs/ihp-sg13g2/$block/base/5_2_route.json
  test -f $route || fail "$route is missing"
  drc=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
    $route) || fail "$route has no DRC count"
  drc=$(number "$drc" drc $route)
  antennas=$(field antennas $dir/check/block.txt)
  kit_drc=$(number "$(cat $dir/check/kit_drc.txt)" kit_drc $dir/check/kit_drc.txt)
  density=$(number "$(cat $dir/check/density.txt)" density $dir/check/density.txt)
  violations=$((violations + drc + antennas + kit_drc))
  {
    echo "route_drc_$block = $drc"
    echo "antennas_$block = $antennas"
    echo "kit_drc_$block = $kit_drc"
    echo "kit_density_$block = $density"
    echo "kept_cells_$block = $kept"
  } >> $figures
done

setup=""
hold=""
for design in $blocks rds_top; do
  name=$design
  test $design = rds_top && name=assembled
  electrical=0
  pulse_width=0
  for corner in slow fast; do
    file=$work/sta/$design/$corner/figures.txt
    value=$(field electrical $file)
    test $value -gt $electrical && electrical=$value
    value=$(field pulse_width $file)
    test $value -gt $pulse_width && pulse_width=$value
    value=$(field setup $file)
    echo "setup_slack_ns_${name}_$corner = $value" >> $figures
    setup="$setup $value"
    # The encoder has no registers, so it has no hold checks
    if test "$(awk '$1 == "hold" { print $2 }' $file)" = none && test $design = rds_encoder; then
      continue
    fi
    value=$(field hold $file)
    echo "hold_slack_ns_${name}_$corner = $value" >> $figures
    hold="$hold $value"
  done
  echo "electrical_violations_$name = $electrical" >> $figures
  echo "pulse_width_violations_$name = $pulse_width" >> $figures
  violations=$((violations + electrical + pulse_width))
done

lowest() {
  echo "$@" | tr ' ' '\n' | grep . | sort -g | head -1
}

echo "violations = $violations"
echo "setup_slack_ns = $(lowest $setup)"
echo "hold_slack_ns = $(lowest $hold)"
cat $figures
