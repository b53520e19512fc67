#!/bin/sh
# Logic bench around the core model, and the reset test of the synthesised logic, each with the
# model of rds_retain
set -u

test -f rtl/rds_logic.sv || { echo "tests/logic/run.sh runs from the project's root" >&2; exit 1; }
: "${PDK_ROOT:?PDK_ROOT is not set}"
for tool in iverilog vvp yosys timeout xargs; do
  command -v $tool > /dev/null || { echo "$tool not found" >&2; exit 1; }
done

work=${SIGNOFF_DIR:-build/logic}
bench=$work/bench
verilog=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

fail() {
  echo "logic: $*" >&2
  exit 1
}

for file in $verilog/sg13g2_stdcell.v $verilog/sg13g2_udp.v; do
  test -f $file || fail "$file not found"
done

rm -rf $bench $work/reset
mkdir -p $bench

iverilog -g2012 -Wall -o $bench/rds_logic_tb.vvp tests/logic/rds_logic_tb.sv model/rds_core_model.sv \
  model/rds_ladder.sv model/rds_cell.sv model/rds_retain.sv rtl/rds_ctrl.sv rtl/rds_recover.sv \
  rtl/rds_encoder.sv rtl/rds_keep.sv -l $verilog/sg13g2_stdcell.v -l $verilog/sg13g2_udp.v 2> $bench/compile.log
status=$?
grep -v 'sg13g2_stdcell.v:[0-9]*: sorry: ifnone with an edge-sensitive path' $bench/compile.log |
  grep -v "sg13g2_stdcell.v:[0-9]*: warning: implicit definition of wire 'n1'" >&2
test $status -eq 0 || fail "the bench did not compile"

sh tests/logic/reset.sh . $work/reset > $work/reset.log 2>&1 &
reset_pid=$!

# The cases run side by side, each from its own reset, and the longest come last in the bench's
# list, so we start from the end. signoff counts a command bench as one core and sets OMP_NUM_THREADS
# to match, which nproc obeys. LOGIC_JOBS sets the number.
cases=$(vvp -n $bench/rds_logic_tb.vvp +cases | sed -n 's/^CASES \([0-9]*\)$/\1/p')
test -n "$cases" || fail "the bench did not list its cases"
jobs=${LOGIC_JOBS:-$(nproc)}
seq $((cases - 1)) -1 0 | xargs -P $jobs -I CASE sh -c \
  'timeout 900 vvp -n "$1" +case=CASE > "$2/case_CASE.log" 2>&1; echo $? > "$2/case_CASE.status"' \
  sh $bench/rds_logic_tb.vvp $bench

wait $reset_pid || { cat $work/reset.log >&2; fail "the reset test did not finish"; }
unknowns=$(sed -n 's/^unknowns = \([0-9]*\)$/\1/p' $work/reset.log)
test -n "$unknowns" || fail "the reset test printed no unknowns"

# Every register and latch of rds_ctrl and rds_recover takes a deposit
registers=0
for block in rds_ctrl rds_recover; do
  netlist=$work/reset/synth/$block.v
  test -f $netlist || fail "$netlist is missing"
  registers=$((registers + $(grep -Ec '^ *sg13g2_(df|sdf|dl)[a-z0-9_]* ' $netlist)))
done

checks=0
failures=0
index=0
while [ $index -lt $cases ]; do
  log=$bench/case_$index.log
  status=$(cat $bench/case_$index.status 2> /dev/null)
  test "$status" = 0 || fail "case $index stopped with status ${status:-none}, see $log"
  result=$(grep '^RESULT checks' $log) || fail "case $index printed no RESULT line, see $log"
  grep '^CASE \|^FAIL' $log
  set -- $result
  checks=$((checks + $3))
  failures=$((failures + $5))
  deposited=$(sed -n 's/^DEPOSIT bits \([0-9]*\)$/\1/p' $log)
  if [ "$deposited" != "$registers" ]; then
    echo "FAIL case $index deposits into ${deposited:-no} bits, rds_ctrl and rds_recover have $registers flops and latches"
    failures=$((failures + 1))
  fi
  index=$((index + 1))
done

echo "RESULT checks $checks failures $failures"
echo "checks = $checks"
echo "failures = $failures"
echo "unknowns = $unknowns"
