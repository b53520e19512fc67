#!/bin/sh
# Reset test of the synthesised logic beside the model of rds_retain, on the rtl/ of another folder
# if need be
set -u

test -f tests/logic/rds_reset_tb.sv || { echo "tests/logic/reset.sh runs from the project's root" >&2; exit 1; }
test $# -eq 2 || { echo "usage: sh tests/logic/reset.sh SOURCE WORK, with rtl/ in SOURCE" >&2; exit 1; }
: "${PDK_ROOT:?PDK_ROOT is not set}"
for tool in iverilog vvp yosys timeout; do
  command -v $tool > /dev/null || { echo "$tool not found" >&2; exit 1; }
done

fail() {
  echo "reset test: $*" >&2
  exit 1
}

root=$(pwd)
source_root=$1
work=$2
stdcell=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell
liberty=$stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
blocks="rds_ctrl rds_recover rds_encoder rds_keep"
retain=$root/model/rds_retain.sv
for file in $retain $liberty $stdcell/verilog/sg13g2_stdcell.v $stdcell/verilog/sg13g2_udp.v; do
  test -f $file || fail "$file not found"
done

rm -rf "$work/synth"
mkdir -p "$work/synth"
work=$(cd "$work" && pwd)

# synth.tcl reads rtl/ from where it starts, so each block runs in the source folder
pids=""
for block in $blocks; do
  (cd "$source_root" && TMPDIR=/tmp TOP=$block LIBERTY=$liberty OUTPUT=$work/synth/$block.v \
    timeout 300 yosys -q -l $work/synth/$block.log -c $root/scripts/synth.tcl > /dev/null 2>&1) &
  pids="$pids $!"
done
for pid in $pids; do
  wait $pid || fail "synthesis failed, see $work/synth"
done

# Every flop and latch, and every bit of rds_retain, counted as known or unknown by the bench. An
# escaped name ends at a space.
{
  for block in $blocks; do
    instance=${block#rds_}
    test $block = rds_recover && instance=recovery
    awk -v instance=$instance '$1 ~ /^sg13g2_(df|sdf|dl)[a-z0-9_]*$/ {
        name = $2
        if (substr(name, 1, 1) == "\\") name = name " "
        printf "    registers++;\n    if (%s.%s.Q === 1'"'"'b0 || %s.%s.Q === 1'"'"'b1)\n      known++;\n",
               instance, name, instance, name
      }' $work/synth/$block.v
  done
  awk '$1 == "rds_retain_bit" {
      printf "    registers++;\n    if (retain.%s.q === 1'"'"'b0 || retain.%s.q === 1'"'"'b1)\n", $2, $2
      printf "      known++;\n"
    }' $retain
} > $work/rds_reset_registers.svh
retain_bits=$(grep -c '^ *rds_retain_bit ' $retain)
test "$retain_bits" -eq 18 || fail "$retain has $retain_bits kept bits, rds_retain has 18"

iverilog -g2012 -Wall -Wno-timescale -I $work -o $work/rds_reset_tb.vvp tests/logic/rds_reset_tb.sv \
  $work/synth/rds_ctrl.v $work/synth/rds_recover.v $work/synth/rds_encoder.v $work/synth/rds_keep.v $retain \
  -l $stdcell/verilog/sg13g2_stdcell.v -l $stdcell/verilog/sg13g2_udp.v 2> $work/compile.log
status=$?
grep -v 'sg13g2_stdcell.v:[0-9]*: sorry: ifnone with an edge-sensitive path' $work/compile.log |
  grep -v "sg13g2_stdcell.v:[0-9]*: warning: implicit definition of wire 'n1'" >&2
test $status -eq 0 || fail "the bench did not compile"

timeout 120 vvp -n $work/rds_reset_tb.vvp > $work/rds_reset_tb.log 2>&1 ||
  fail "the simulation stopped, see $work/rds_reset_tb.log"
result=$(grep '^RESULT registers' $work/rds_reset_tb.log) || fail "no RESULT line in $work/rds_reset_tb.log"
set -- $result
registers=$3
known=$5
unknowns=$9
test "$registers" -gt "$retain_bits" || fail "no flop or latch found in the netlists"
test "$known" -eq 0 || fail "$known of $registers flops, latches and kept bits were known before the reset"
cat $work/rds_reset_tb.log
echo "registers = $registers"
echo "unknowns = $unknowns"
