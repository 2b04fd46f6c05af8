#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# logic_flow.sh
# Place, route and time the column control logic
# ---------------------------------------------------------------------------

set -euo pipefail

cd "$(dirname "$0")/.."
root=$(pwd)

flow_home=${FLOW_HOME:?is not set, point it at the flow folder of the OpenROAD flow scripts}
config=$root/flow/kloramp_ctrl/config.mk
sdc=$root/flow/kloramp_ctrl/constraint.sdc
work=$(realpath -m "${SIGNOFF_DIR:-build/logic_flow}")
platform=ihp-sg13g2
design=kloramp_ctrl
results=$work/results/$platform/$design/base
logs=$work/logs/$platform/$design/base
libraries=$flow_home/platforms/$platform/lib

fail() {
  echo "logic_flow: $*" >&2
  exit 1
}

for tool in make yosys openroad klayout python3; do
  command -v "$tool" > /dev/null || fail "$tool not found"
done
[[ -f $flow_home/Makefile ]] || fail "no OpenROAD flow at $flow_home"

# ---------------------------------------------------------------------------
# Flow
# ---------------------------------------------------------------------------

# Every run starts from synthesis, so that no stale step is reused
for folder in logs objects reports results; do
  rm -rf "${work:?}/$folder/$platform/$design"
done
mkdir -p "$work"

# ORFS synthesis reads the SystemVerilog through yosys read_slang (config.mk)
if ! make -C "$flow_home" DESIGN_CONFIG="$config" WORK_HOME="$work" NUM_CORES=2 finish \
    > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  fail "flow failed, see $work/flow.log"
fi

# ---------------------------------------------------------------------------
# Timing, one corner for each session
# ---------------------------------------------------------------------------

# Parasitics are the flow's own OpenRCX extraction of the routed layout
# (6_final.spef). The derates come with the SDC.
cat > "$work/timing.tcl" <<'EOF'
read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_RESULTS)/6_final.odb
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TIMING_RESULTS)/6_final.spef
sta::redirect_file_begin $::env(TIMING_ANNOTATION)
report_parasitic_annotation -report_unannotated
sta::redirect_file_end

# The net of each unannotated driver, "-" where its pin drives none
set handle [open $::env(TIMING_ANNOTATION) r]
set listing [split [read $handle] "\n"]
close $handle
set handle [open $::env(TIMING_ANNOTATION) a]
foreach line $listing {
  if {![regexp {^ (\S+)$} $line -> driver]} continue
  set pin [get_pins -quiet $driver]
  if {$pin eq ""} { set pin [get_ports -quiet $driver] }
  if {$pin eq ""} { error "unannotated driver $driver not found" }
  set net [get_nets -quiet -of_objects $pin]
  puts $handle "driver $driver net [expr {$net in {"" NULL} ? "-" : [get_full_name $net]}]"
}
close $handle

set report $::env(TIMING_REPORT)
set handle [open $report w]
puts $handle "corner $::env(TIMING_CORNER)"
close $handle
report_checks -path_delay max -group_path_count 5 -digits 4 >> $report
report_checks -path_delay min -group_path_count 5 -digits 4 >> $report
EOF

declare -A liberty=(
  [slow]=$libraries/sg13g2_stdcell_slow_1p08V_125C.lib
  [fast]=$libraries/sg13g2_stdcell_fast_1p32V_m40C.lib
)

for corner in slow fast; do
  rm -f "$work/timing_$corner.rpt" "$work/annotation_$corner.rpt"
  TIMING_CORNER=$corner TIMING_LIBERTY=${liberty[$corner]} TIMING_RESULTS=$results \
  TIMING_SDC=$sdc TIMING_REPORT=$work/timing_$corner.rpt TIMING_ANNOTATION=$work/annotation_$corner.rpt \
    openroad -no_init -threads 1 -exit "$work/timing.tcl" > "$work/timing_$corner.log" 2>&1 \
    || { tail -n 20 "$work/timing_$corner.log" >&2; fail "timing at $corner failed"; }
done

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

python3 -m kloramp.logic_flow --route "$logs/5_2_route.json" \
  --slow "$work/timing_slow.rpt" --fast "$work/timing_fast.rpt" \
  --annotation "$work/annotation_slow.rpt" "$work/annotation_fast.rpt"
