#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
flow_home=${FLOW_HOME:?FLOW_HOME must name the OpenROAD-flow-scripts flow folder}
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
slow_lib=$cells/sg13g2_stdcell_slow_1p08V_125C.lib
fast_lib=$cells/sg13g2_stdcell_fast_1p32V_m40C.lib
typ_lib=$cells/sg13g2_stdcell_typ_1p20V_25C.lib
# the port-budget procedures ship with the sign-off command, found from where it is installed
signoff_sdc=$(dirname "$(dirname "$(readlink -f "$(command -v signoff)")")")/sdc.tcl
for file in "$slow_lib" "$fast_lib" "$typ_lib" "$root/rtl/sentry_timer_mapped.v" "$flow_home/Makefile" "$signoff_sdc"; do
  [ -f "$file" ] || { echo "run_flow: $file not found" >&2; exit 1; }
done

rm -rf "$work"
mkdir -p "$work"
export SIGNOFF_SDC=$signoff_sdc

# constraints
cat >"$work/sentry_timer.sdc" <<'EOF'
current_design sentry_timer

create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [get_ports rst_n]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port budgets
source $::env(SIGNOFF_SDC)
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 20 [get_ports long_hold]
set_input_delay {*}$outside -min 0 [get_ports long_hold]
set_output_delay {*}$outside -max 20 [get_ports rst_n]
set_output_delay {*}$outside -min 0 [get_ports rst_n]

# brown and unready are asynchronous and reach only the synchroniser's clears, hence a bound and no removal check
set_input_delay 0 -clock clk [get_ports {brown unready}]
set_max_delay 5 -ignore_clock_latency -from [get_ports {brown unready}]
set_false_path -hold -from [get_ports {brown unready}]
EOF

# the routed timer must keep the mapped cells that the monitor's benches simulate, so the tools
# may only add buffers, delay cells, fillers, ties and diodes, and never resize or clone a gate
frozen=$(sed -n 's/^ *cell *( *"\{0,1\}\(sg13g2_[a-z0-9_]*\).*/\1/p' "$typ_lib" |
  grep -v -E '^sg13g2_(buf_|dlygate|fill_|tie|antennanp)' | tr '\n' ' ')

# hooks
cat >"$work/make_tracks.tcl" <<'EOF'
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
EOF

cat >"$work/fastroute.tcl" <<'EOF'
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
EOF

# the constraints are read again once the tree exists, to let the port budgets follow it. the stock
# flow has unset SDC_FILE by then, and TIMER_SDC names the same file.
cat >"$work/post_cts.tcl" <<'EOF'
set ::clock_tree_built 1
source $::env(TIMER_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
EOF

# fillers placed before detailed routing, so that its DRC report covers them
cat >"$work/pre_route.tcl" <<'EOF'
filler_placement $::env(FILL_CELLS)
check_placement
EOF

cat >"$work/config.mk" <<EOF
export DESIGN_NAME = sentry_timer
export PLATFORM = ihp-sg13g2
export SYNTH_NETLIST_FILES = $root/rtl/sentry_timer_mapped.v
export SDC_FILE = $work/sentry_timer.sdc
export TIMER_SDC = $work/sentry_timer.sdc

export CORNERS = slow fast
export SLOW_LIB_FILES = $slow_lib
export FAST_LIB_FILES = $fast_lib
export TYP_LIB_FILES = $typ_lib
export LIB_FILES = $typ_lib

export DIE_AREA = 0 0 145 145
export CORE_AREA = 20 20 125 125
export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0
export DONT_USE_CELLS = $frozen
export MAKE_TRACKS = $work/make_tracks.tcl
export FASTROUTE_TCL = $work/fastroute.tcl

export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $work/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export PRE_DETAIL_ROUTE_TCL = $work/pre_route.tcl
EOF

# stock flow
start=$(date +%s)
make -C "$flow_home" DESIGN_CONFIG="$work/config.mk" WORK_HOME="$work" NUM_CORES=2 finish \
  >"$work/flow.log" 2>&1 || { tail -n 40 "$work/flow.log" >&2; echo "run_flow: the flow failed, see $work/flow.log" >&2; exit 1; }

# final timing, one corner a session
results=$work/results/ihp-sg13g2/sentry_timer/base
for corner in slow fast; do
  lib_name=${corner}_lib
  lib=${!lib_name}
  cat >"$work/sta_$corner.tcl" <<EOF
read_db $results/6_final.odb
read_liberty $lib
set ::clock_tree_built 1
source $work/sentry_timer.sdc
read_spef $results/6_final.spef
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "setup_slack_ns [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack_ns [sta::format_time [sta::worst_slack_cmd min] 4]"
EOF
  openroad -no_init -no_splash -threads 1 -exit "$work/sta_$corner.tcl" >"$work/timing_$corner.rpt" 2>&1 ||
    { tail -n 20 "$work/timing_$corner.rpt" >&2; echo "run_flow: timing at $corner failed" >&2; exit 1; }
done

# unrouted and open nets, antenna check
cat >"$work/route_check.tcl" <<EOF
read_db $results/6_final.odb
set block [ord::get_db_block]
set unrouted 0
set open 0
foreach net [\$block getNets] {
    if {[\$net isSpecial] || [\$net getSigType] in {POWER GROUND}} continue
    set drivers [llength [\$net getBTerms]]
    set loads 0
    foreach iterm [\$net getITerms] {
        if {[\$iterm isOutputSignal]} { incr drivers } else { incr loads }
    }
    foreach bterm [\$net getBTerms] {
        if {[\$bterm getIoType] eq "OUTPUT"} { incr drivers -1; incr loads }
    }
    if {\$loads > 0 && \$drivers == 0} { incr open }
    if {\$drivers + \$loads > 1 && [\$net getWire] eq "NULL"} { incr unrouted }
}
foreach inst [\$block getInsts] {
    foreach iterm [\$inst getITerms] {
        if {[\$iterm isInputSignal] && [\$iterm getNet] eq "NULL"} { incr open }
    }
}
puts "unrouted_nets \$unrouted"
puts "open_nets \$open"
puts "antenna_nets [check_antennas]"
EOF
openroad -no_init -no_splash -threads 1 -exit "$work/route_check.tcl" >"$work/route_check.rpt" 2>&1 ||
  { tail -n 20 "$work/route_check.rpt" >&2; echo "run_flow: route check failed" >&2; exit 1; }

echo "run_flow: routed in $(( $(date +%s) - start )) s, results in $results"
