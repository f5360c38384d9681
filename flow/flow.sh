#!/usr/bin/env bash
# column_fsm through the stock OpenROAD flow for ihp-sg13g2, slow and fast Liberty
set -u -o pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}

if [ -n "${SIGNOFF_DIR:-}" ]; then
    work=$SIGNOFF_DIR/flow
else
    work=$(mktemp -d /tmp/column_fsm_flow.XXXXXX)
fi
rm -rf "$work"
mkdir -p "$work"
echo "note: flow work folder $work"

for tool in make openroad yosys; do
    if ! command -v $tool > /dev/null; then
        echo "FAIL: $tool not found"
        exit 1
    fi
done
if [ ! -f "$flow_home/Makefile" ]; then
    echo "FAIL: no ORFS flow at $flow_home"
    exit 1
fi

# Tracks on the cell grid
# The platform's tracks miss the 0.48 um site and the 0.42 um row pitch, and
# pin access then takes most of the routing time.
cat > "$work/tracks.tcl" <<'EOF'
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
EOF

cat > "$work/fastroute.tcl" <<'EOF'
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
EOF

# Worst slack at each corner, after the final extraction
# This OpenSTA takes no -corner on report_worst_slack, and set_scene fails,
# so the worst path of each scene is found and written in the same form.
# The half-cycle paths between the two edges of clk get lines of their own,
# so that a constraint which stops timing them shows as INF.
cat > "$work/corners.tcl" <<'EOF'
proc worst_slack {args} {
    set slack INF
    foreach path [find_timing_paths {*}$args -sort_by_slack] {
        if { $slack == "INF" || [$path slack] < $slack } {
            set slack [$path slack]
        }
    }
    if { $slack == "INF" } {
        return INF
    }
    return [sta::format_time $slack 4]
}

set corner_report [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
    puts $corner_report "corner $corner"
    foreach delay {max min} {
        puts $corner_report "worst slack $delay [worst_slack -path_delay $delay -scenes $corner]"
    }
    foreach delay {max min} {
        set slack [worst_slack -path_delay $delay -scenes $corner \
                       -rise_from [get_clocks clk] -fall_to [get_clocks clk]]
        set other [worst_slack -path_delay $delay -scenes $corner \
                       -fall_from [get_clocks clk] -rise_to [get_clocks clk]]
        if { $slack == "INF" || ($other != "INF" && $other < $slack) } {
            set slack $other
        }
        puts $corner_report "half-cycle slack $delay $slack"
    }
    report_checks -path_delay min_max -scenes $corner -format full_clock_expanded \
        >> $::env(REPORTS_DIR)/6_corners_paths.rpt
}
close $corner_report
EOF

# Flow, two threads
TIMEFORMAT='%R %U %S'
{ time make -C "$flow_home" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    MOORBUS_ROOT="$root" \
    WORK_HOME="$work" \
    NUM_CORES=2 \
    MAKE_TRACKS="$work/tracks.tcl" \
    FASTROUTE_TCL="$work/fastroute.tcl" \
    POST_FINAL_REPORT_TCL="$work/corners.tcl" \
    > "$work/flow.log" 2>&1 ; } 2> "$work/time.txt"
status=$?
read -r wall user sys < "$work/time.txt"
echo "note: flow wall ${wall} s, CPU ${user} s user + ${sys} s sys"
if [ $status -ne 0 ]; then
    echo "FAIL: the flow stopped (exit $status), see $work/flow.log"
    exit 1
fi

reports=$work/reports/ihp-sg13g2/column_fsm/base
logs=$work/logs/ihp-sg13g2/column_fsm/base
python3 "$root/flow/report.py" "$reports/6_corners.rpt" "$logs/5_2_route.json"
