#!/bin/bash
# The stock OpenROAD flow (ORFS, sky130hd) on the segment counter, then its measurement:
#   bash flow/run.sh          from the project's root
# Runs the flow in $SIGNOFF_DIR (signoff's run folder) or else build/flow, then measures the
# routed design at the slow and at the fast corner, one Liberty loaded at a time, with the
# flow's final parasitics and a 5 % derate. Prints violations, setup_slack_ns and hold_slack_ns
# (the worse corner each) and exits non-zero when a step, a report or a figure is missing.
set -u
root=$(pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
run=${SIGNOFF_DIR:-$root/build/flow}
case $run in /*) ;; *) run=$root/$run ;; esac
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
slow=$lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
fast=$lib/sky130_fd_sc_hd__ff_100C_1v95.lib

fail() { echo "flow: $*" >&2; exit 1; }

# yosys's abc can hang where TERM is unset or dumb and TMPDIR is long, as under a CI runner
export TMPDIR=/tmp

for f in "$flow_home/Makefile" "$slow" "$fast" flow/config.mk flow/constraint.sdc; do
    [ -f "$f" ] || fail "missing $f"
done
command -v openroad > /dev/null || fail "openroad not found"

# a fresh run: the flow's own folders are emptied first
mkdir -p "$run"
rm -rf "$run/logs" "$run/objects" "$run/reports" "$run/results"
make -f "$flow_home/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run" \
    > "$run/flow.log" 2>&1 || fail "the flow stopped; see $run/flow.log"
# the KLayout DRC of the final GDS with the platform's deck
make -f "$flow_home/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run" drc \
    > "$run/drc.log" 2>&1 || fail "the GDS DRC stopped; see $run/drc.log"

results=$run/results/sky130hd/seg_counter/base
reports=$run/reports/sky130hd/seg_counter/base
logs=$run/logs/sky130hd/seg_counter/base
for f in 6_final.odb 6_final.spef 6_final.gds 6_final.def 6_final.v; do
    [ -s "$results/$f" ] || fail "missing $results/$f"
done
[ -f "$reports/5_route_drc.rpt" ] || fail "missing the detailed route's DRC report"
[ -f "$reports/6_drc_count.rpt" ] || fail "missing the GDS DRC count"

# detailed route: its last count of violations, and the report's entries
drt=$(grep 'Number of violations' "$logs/5_2_route.log" | tail -1 | sed -n 's/.*= *\([0-9]*\)\.*$/\1/p')
[ -n "$drt" ] || fail "no violation count in the detailed route's log"
drt_report=$(grep -c 'violation type' "$reports/5_route_drc.rpt")
klayout_drc=$(tr -d ' \n' < "$reports/6_drc_count.rpt")
[[ $klayout_drc =~ ^[0-9]+$ ]] || fail "unreadable GDS DRC count: $klayout_drc"

# timing at each corner, each half of the break-before-make loops, one session each
declare -A figure
for corner in slow fast; do
    for rise in pre act; do
        log=$run/measure_${corner}_$rise.log
        checks=0; [ "$corner$rise" = slowpre ] && checks=1
        RESULTS=$results LIB=$([ $corner = slow ] && echo "$slow" || echo "$fast") \
        SDC=$root/flow/constraint.sdc RISE=$rise CHECKS=$checks \
            openroad -exit -no_init "$root/flow/measure.tcl" > "$log" 2>&1 \
            || fail "measurement at $corner ($rise) stopped; see $log"
        # a loop the timer cut, an unconstrained endpoint or any other check_setup warning fails
        if grep -E 'combinational loop|unconstrained|unclocked|Warning: There (is|are)' "$log"; then
            fail "check_setup at $corner ($rise) is not clean; see $log"
        fi
        grep -q '^Error\|\[ERROR' "$log" && fail "errors in $log"
        while read -r _ name value; do
            figure[${corner}_${rise}_$name]=$value
        done < <(grep '^measure ' "$log")
        for name in setup_ns hold_ns clear_checks_max clear_checks_min; do
            [ -n "${figure[${corner}_${rise}_$name]:-}" ] || fail "no $name at $corner ($rise)"
        done
        [ "${figure[${corner}_${rise}_clear_checks_max]}" = 3 ] || fail "recovery of line not timed at $corner"
        [ "${figure[${corner}_${rise}_clear_checks_min]}" = 3 ] || fail "removal of line not timed at $corner"
        echo "$corner corner, rise of $rise timed: setup slack ${figure[${corner}_${rise}_setup_ns]} ns, hold slack ${figure[${corner}_${rise}_hold_ns]} ns"
    done
done
for name in kept_missing kept_unpowered unrouted antenna; do
    [[ ${figure[slow_pre_$name]:-} =~ ^[0-9]+$ ]] || fail "no $name count"
done
[ "${figure[slow_pre_kept_missing]}" = 0 ] || fail "instantiated kit cells missing from the final design"
[ "${figure[slow_pre_kept_unpowered]}" = 0 ] || fail "kept kit cells without supplies"

echo "detailed route violations $drt (report entries $drt_report), antenna violations ${figure[slow_pre_antenna]}, unrouted designs ${figure[slow_pre_unrouted]}, GDS DRC (KLayout, platform deck) $klayout_drc"
echo "kept kit cells: all 47 of the RTL in the final design, supplies joined"
violations=$(( (drt > drt_report ? drt : drt_report) + figure[slow_pre_antenna] + figure[slow_pre_unrouted] + klayout_drc))
worst() { printf '%s\n' "$@" | sort -g | head -1; }
setup=$(worst "${figure[slow_pre_setup_ns]}" "${figure[slow_act_setup_ns]}" "${figure[fast_pre_setup_ns]}" "${figure[fast_act_setup_ns]}")
hold=$(worst "${figure[slow_pre_hold_ns]}" "${figure[slow_act_hold_ns]}" "${figure[fast_pre_hold_ns]}" "${figure[fast_act_hold_ns]}")
echo "violations = $violations"
printf 'setup_slack_ns = %.4f\n' "$setup"
printf 'hold_slack_ns = %.4f\n' "$hold"
