#!/bin/sh
# Logic bench of CEDAR, from the repository root:  sh tests/logic/run.sh
# 1. Verilator lint of the RTL with -Wall (each waiver is explained in the source).
# 2. The self-checking Verilator bench (prints `failures = N`).
# 3. The Icarus reset test (prints `reset_unknowns = N`).
# Build products go to $BUILD (default build/logic). Exits non-zero when a tool is missing, a
# build fails or a bench dies before its figure: a check that cannot run fails. A non-zero
# figure is printed and judged by signoff's rows.
set -u
BUILD=${BUILD:-build/logic}
RTL="rtl/cedar_pkg.sv rtl/sim/sky130_fd_sc_hd__dlclkp_1.sv rtl/cedar_ripple.sv rtl/cedar_ctrl.sv"

fail() { echo "logic: $*" >&2; echo "failures = 1 (not run)"; echo "reset_unknowns = 1 (not run)"; exit 1; }

for t in verilator iverilog vvp make c++; do
  command -v "$t" >/dev/null 2>&1 || fail "tool $t not found"
done
[ -f rtl/cedar_ctrl.sv ] || fail "run from the repository root"
mkdir -p "$BUILD" || fail "cannot make $BUILD"

verilator --lint-only -Wall --top-module cedar_cosim $RTL rtl/cedar_cosim.sv \
  > "$BUILD/lint.log" 2>&1 || { cat "$BUILD/lint.log"; fail "lint"; }

verilator --binary --timing -j 2 --timescale 1ns/1ps -Wall -Wno-fatal \
  --top-module tb_cedar_ctrl -Mdir "$BUILD/tb" -o tb_cedar_ctrl \
  $RTL tests/logic/tb_cedar_ctrl.sv > "$BUILD/tb_build.log" 2>&1 \
  || { tail -30 "$BUILD/tb_build.log"; fail "Verilator bench build"; }

iverilog -g2012 -o "$BUILD/tb_reset.vvp" -s tb_reset $RTL tests/logic/tb_reset.sv \
  > "$BUILD/reset_build.log" 2>&1 || { cat "$BUILD/reset_build.log"; fail "Icarus build"; }

"$BUILD/tb/tb_cedar_ctrl" > "$BUILD/tb.log" 2>&1
rc1=$?
vvp -n "$BUILD/tb_reset.vvp" > "$BUILD/reset.log" 2>&1
rc2=$?

grep -E '^FAIL' "$BUILD/tb.log" | head -20
f=$(sed -n 's/^failures = \([0-9]*\).*/\1/p' "$BUILD/tb.log" | tail -1)
u=$(sed -n 's/^reset_unknowns = \([0-9]*\).*/\1/p' "$BUILD/reset.log" | tail -1)
# A bench that died before printing its figure counts as one failure.
[ -n "$f" ] || f=1
[ -n "$u" ] || u=1
echo "failures = $f"
echo "reset_unknowns = $u"
# The figures judge the logic (rows logic_bench and logic_reset). The exit code says only whether
# both benches ran to their figures: a bench that failed checks but printed its count exits 0 here.
if ! grep -q '^failures = ' "$BUILD/tb.log" || ! grep -q '^reset_unknowns = ' "$BUILD/reset.log"; then
  echo "logic: a bench ended before printing its figure (exit codes $rc1, $rc2)" >&2
  exit 1
fi
exit 0
