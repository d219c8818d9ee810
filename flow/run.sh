#!/usr/bin/env bash
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
run="${SIGNOFF_DIR:-$root/build/flow}"
mkdir -p "$run"
run="$(cd "$run" && pwd)"
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
[ -f "$FLOW_HOME/Makefile" ] || { echo "no stock flow under $FLOW_HOME" >&2; exit 1; }

work="$run/orfs"
logs="$work/logs/ihp-sg13g2/sequencer/base"
reports="$work/reports/ihp-sg13g2/sequencer/base"
results="$work/results/ihp-sg13g2/sequencer/base"

# place and route, stopping before the GDS, which nothing here reads
cd "$run"
if ! make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" SEQUENCER_ROOT="$root" NUM_CORES=2 \
        "$logs/6_report.log" "$results/6_final.v" > "$run/flow.log" 2>&1; then
    tail -n 30 "$run/flow.log" >&2
    echo "the stock flow failed, see $run/flow.log" >&2
    exit 1
fi

python3 "$root/flow/figures.py" "$logs/5_2_route.log" "$reports/6_finish.rpt" "$logs/6_report.log"

# gate-level runs of the logic benches on the routed netlist
kit="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
python3 "$root/flow/cell_models.py" "$kit/sg13g2_stdcell.v" "$run/sg13g2_stdcell.v"
netlist_count() {
    local top="$1" name="$2" log="$run/netlist_$1.log" values
    iverilog -g2012 -o "$run/netlist_$top.vvp" -s "$top" "$root/benches/$top.sv" \
        "$results/6_final.v" "$run/sg13g2_stdcell.v" "$kit/sg13g2_udp.v" > "$run/netlist_${top}_compile.log" 2>&1 \
        || { cat "$run/netlist_${top}_compile.log" >&2; return 1; }
    vvp -n "$run/netlist_$top.vvp" > "$log" 2>&1 || { tail -n 30 "$log" >&2; return 1; }
    grep -E '^(FAIL|UNKNOWN) ' "$log" || true
    values="$(sed -n "s/^$name = \([0-9][0-9]*\)\$/\1/p" "$log")"
    [ "$(printf '%s\n' "$values" | grep -c .)" -eq 1 ] || { echo "no $name line from the netlist run" >&2; return 1; }
    echo "netlist_$name = $values"
}
netlist_count sequencer_tb failures
netlist_count sequencer_reset_tb unknown_outputs

# dvdd current from the routed netlist's own activity, running after ready and in power-down with
# the clock running, at the typical corner (1.2 V, 25 C)
typical="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
iverilog -g2012 -o "$run/activity.vvp" -s activity_tb "$root/flow/activity_tb.sv" \
    "$results/6_final.v" "$run/sg13g2_stdcell.v" "$kit/sg13g2_udp.v" > "$run/activity_compile.log" 2>&1 \
    || { cat "$run/activity_compile.log" >&2; exit 1; }
for stretch in running sleep; do
    flags="+vcd=$run/activity_$stretch.vcd"
    if [ "$stretch" = sleep ]; then flags="$flags +sleep"; fi
    vvp -n "$run/activity.vvp" $flags > "$run/activity_$stretch.log" 2>&1 \
        || { tail -n 30 "$run/activity_$stretch.log" >&2; exit 1; }
    if ! POWER_ODB="$results/6_final.odb" POWER_SDC="$results/6_1_fill.sdc" \
            POWER_SPEF="$results/6_final.spef" POWER_LIBERTY="$typical" \
            POWER_VCD="$run/activity_$stretch.vcd" POWER_SCOPE=activity_tb/dut \
            openroad -no_init -exit "$root/flow/power.tcl" > "$run/power_$stretch.log" 2>&1; then
        tail -n 30 "$run/power_$stretch.log" >&2
        echo "the power report failed, see $run/power_$stretch.log" >&2
        exit 1
    fi
done
python3 "$root/flow/power.py" "$run/power_running.log" "$run/power_sleep.log"
