#!/bin/bash
# The counter's logic benches in Icarus:  bash benches/logic.sh logic_bench|logic_reset
# Compiles rtl/seg_counter.sv with the kit's functional cell models (unit delays) and the bench
# (logic_bench also the channel model, model/channel.sv), runs it in $SIGNOFF_DIR or
# build/logic-BENCH, and prints its figure. Exits non-zero if anything fails to compile, run,
# finish, or print its figure.
set -u
bench=${1:-}
case $bench in
    logic_bench) figures="checks failures"; sources="model/channel.sv benches/logic_bench.sv" ;;
    logic_reset) figures="unknowns"; sources="benches/logic_reset.sv" ;;
    *) echo "usage: logic.sh logic_bench|logic_reset" >&2; exit 2 ;;
esac
run=${SIGNOFF_DIR:-build/logic-$bench}
mkdir -p "$run"
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
for f in rtl/seg_counter.sv $sources $cells/primitives.v $cells/sky130_fd_sc_hd.v; do
    [ -f "$f" ] || { echo "$bench: missing $f" >&2; exit 1; }
done
command -v iverilog > /dev/null && command -v vvp > /dev/null || { echo "$bench: Icarus not found" >&2; exit 1; }

iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s $bench -o "$run/$bench.vvp" \
    rtl/seg_counter.sv $cells/primitives.v $cells/sky130_fd_sc_hd.v $sources \
    > "$run/compile.log" 2>&1
status=$?
cat "$run/compile.log"
[ $status -eq 0 ] || { echo "$bench: compile failed" >&2; exit 1; }

vvp -n "$run/$bench.vvp" > "$run/$bench.log" 2>&1
status=$?
cat "$run/$bench.log"
[ $status -eq 0 ] || { echo "$bench: vvp exited $status" >&2; exit 1; }
grep -q 'finish called' "$run/$bench.log" || { echo "$bench: the run did not finish" >&2; exit 1; }
for name in $figures; do
    n=$(grep -c "^$name = [0-9][0-9]*$" "$run/$bench.log")
    [ "$n" = 1 ] || { echo "$bench: $name printed $n times" >&2; exit 1; }
done
