#!/usr/bin/env bash
# brace_logic through the stock OpenROAD flow on ihp-sg13g2, then its worst slacks one corner at a time
set -euo pipefail

root=$(pwd)
if [[ ! -f $root/flow/config.mk ]]; then
  echo "run from the project's root" >&2
  exit 1
fi
work=$(realpath -m "${1:-${SIGNOFF_DIR:-build/flow}}")
flow_home=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export BRACE_ROOT=$root

# The SDC takes at_mean_arrival from the sign-off command's SDC helpers, which sit one folder above
# the installed command's own
signoff_command=$(command -v signoff) || { echo "no signoff command on PATH" >&2; exit 1; }
export BRACE_SIGNOFF_SDC=$(dirname "$(dirname "$(readlink -f "$signoff_command")")")/sdc.tcl
if [[ ! -f $BRACE_SIGNOFF_SDC ]]; then
  echo "no SDC helpers at $BRACE_SIGNOFF_SDC, beside $signoff_command" >&2
  exit 1
fi

# abc hangs when TMPDIR is a long path
export TMPDIR=/tmp

# Yosys and KLayout keep state under HOME, which may be empty
export HOME=$work/home

# A calling make's flags and variables would reach the flow's own make
unset MAKEFLAGS MFLAGS MAKELEVEL

fail() {
  echo "flow stopped: $1" >&2
  exit 1
}

# stock flow, from a clean work folder
rm -rf "$work"/{logs,objects,reports,results,home}
mkdir -p "$work/home"
(cd "$work" && make --file="$flow_home/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
  FLOW_HOME="$flow_home" WORK_HOME="$work" NUM_CORES=2 finish) >"$work/flow.log" 2>&1 ||
  fail "make finish, log in $work/flow.log"

results=$work/results/ihp-sg13g2/brace_logic/base
logs=$work/logs/ihp-sg13g2/brace_logic/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.json"; do
  [[ -s $file ]] || fail "no $file"
done

# violations left by the detailed router
violations=$(python3 -c 'import json, sys; print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))' \
  "$logs/5_2_route.json") || fail "no router violations in $logs/5_2_route.json"

# one corner a session, with the final parasitics
cat >"$work/timing.tcl" <<'TCL'
read_liberty $::env(CORNER_LIBERTY)
read_db $::env(FINAL_ODB)
set ::clock_tree_built 1
read_sdc $::env(BRACE_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FINAL_SPEF)

# unclocked or unconstrained ends would leave slack out
sta::redirect_string_begin
check_setup -verbose
set problems [sta::redirect_string_end]
if {$problems ne ""} {
  puts $problems
  exit 1
}

report_checks -path_delay max -fields {slew cap fanout} -digits 4
report_checks -path_delay min -fields {slew cap fanout} -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

# A side with no path at all reads 1e30 s
foreach {name side} {worst_setup max worst_hold min} {
  set slack [sta::worst_slack_cmd $side]
  if {abs($slack) > 1.0} { exit 1 }
  puts "$name [format %.4f [sta::time_sta_ui $slack]]"
}
TCL

liberty=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
declare -A corners=([slow]=sg13g2_stdcell_slow_1p08V_125C.lib [fast]=sg13g2_stdcell_fast_1p32V_m40C.lib)
declare -A setup hold
for corner in slow fast; do
  BRACE_SDC=$root/flow/brace_logic.sdc CORNER_LIBERTY=$liberty/${corners[$corner]} \
    FINAL_ODB=$results/6_final.odb FINAL_SPEF=$results/6_final.spef \
    openroad -no_init -exit -threads 2 "$work/timing.tcl" >"$work/timing_$corner.log" 2>&1 ||
    fail "timing at $corner, log in $work/timing_$corner.log"
  setup[$corner]=$(awk '$1 == "worst_setup" { print $2 }' "$work/timing_$corner.log")
  hold[$corner]=$(awk '$1 == "worst_hold" { print $2 }' "$work/timing_$corner.log")
  [[ ${setup[$corner]} =~ ^-?[0-9]+\.[0-9]+$ && ${hold[$corner]} =~ ^-?[0-9]+\.[0-9]+$ ]] ||
    fail "no slack read at $corner, log in $work/timing_$corner.log"
  echo "$corner corner: setup slack ${setup[$corner]} ns, hold slack ${hold[$corner]} ns"
done

worst() { printf '%s\n' "$@" | sort -g | head -1; }
echo "route_violations = $violations"
echo "setup_slack_ns = $(worst "${setup[@]}")"
echo "hold_slack_ns = $(worst "${hold[@]}")"
