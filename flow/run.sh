#!/usr/bin/env bash
# kosa_cal through the stock OpenROAD flow: flow/run.sh OUTDIR
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out=${1:-${SIGNOFF_DIR:+$SIGNOFF_DIR/orfs}}
if [[ -z $out ]]; then
  echo "usage: flow/run.sh OUTDIR" >&2
  exit 2
fi
: "${FLOW_HOME:?FLOW_HOME is not set}" "${PDK_ROOT:?PDK_ROOT is not set}"

mkdir -p "$out"
out=$(cd "$out" && pwd)
log=$out/flow.log
results=$out/results/ihp-sg13g2/kosa_cal/base
reports=$out/reports/ihp-sg13g2/kosa_cal/base

fail() {
  echo "flow: $*" >&2
  exit 1
}

# Every tool gets its home and scratch space in OUTDIR, so nothing is written elsewhere.
rm -rf "$out"/{logs,objects,reports,results,home,tmp}
mkdir -p "$out/home" "$out/tmp"
export HOME=$out/home KLAYOUT_HOME=$out/home/.klayout TMPDIR=$out/tmp
unset XDG_CONFIG_HOME XDG_CACHE_HOME XDG_DATA_HOME XDG_STATE_HOME XDG_RUNTIME_DIR

# routing tracks on the cells' grid
{
  for layer in Metal1 Metal2 Metal3 Metal4 Metal5; do
    echo "make_tracks $layer -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42"
  done
  echo "make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28"
  echo "make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0"
} > "$out/tracks.tcl"

# stock flow to GDS
(cd "$out" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
  PROJECT_ROOT="$root" WORK_HOME="$out" finish) > "$log" 2>&1 ||
  fail "the stock flow failed, see $log"

for file in "$results/6_final.odb" "$results/6_final.gds"; do
  [[ -s $file ]] || fail "missing $file"
done

# The platform's deck, as make drc runs it but on one thread and without the global density
# rules. Those hold for a whole chip after fill, so they are left to the top level, as sign-off
# does for a plain block.
klayout -zz -rd in_gds="$results/6_final.gds" -rd report_file="$reports/6_drc.lyrdb" \
  -rd threads=1 -rd densityRules=false -r "$FLOW_HOME/platforms/ihp-sg13g2/drc/sg13g2_minimal.lydrc" \
  > "$out/drc.log" 2>&1 || fail "KLayout DRC failed, see $out/drc.log"

# the platform's extraction rules, as the stock flow names them
rules=$(cd "$out" && make -s -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
  PROJECT_ROOT="$root" WORK_HOME="$out" print-RCX_RULES 2> "$out/rules.log" | sed -n 's/^RCX_RULES: //p') ||
  fail "no RCX_RULES from the platform, see $out/rules.log"
[[ -s $rules ]] || fail "no OpenRCX rules file at '$rules'"

# Each corner is extracted and timed in its own session with only its Liberty loaded, as
# sign-off does. The rules give nominal RC, and IHP's max and min RC lie about 11% either side,
# so every extracted resistance and capacitance is scaled for the corner before the SPEF is written.
cat > "$out/timing.tcl" << 'EOF'
proc wire_totals {} {
  set ground 0.0
  set coupling 0.0
  set resistance 0.0
  foreach net [[ord::get_db_block] getNets] {
    set ground [expr {$ground + [$net getTotalCapacitance]}]
    set coupling [expr {$coupling + [$net getTotalCouplingCap]}]
    set resistance [expr {$resistance + [$net getTotalResistance]}]
  }
  return [list $ground $coupling $resistance]
}

read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS)/6_final.odb

# extraction at the corner's RC
set scale $::env(RC_SCALE)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
set nominal [wire_totals]
adjust_rc -res_factor $scale -cc_factor $scale -gndc_factor $scale
set scaled [wire_totals]
foreach kind {ground coupling resistance} before $nominal after $scaled {
  if { !($before > 0) } {
    error "extraction gave no $kind"
  }
  set ratio [expr {$after / $before}]
  if { abs($ratio - $scale) > 1e-4 * $scale } {
    error "$kind scaled by $ratio instead of $scale"
  }
  puts "$kind scaled by $ratio"
}
lassign $scaled ground coupling resistance
puts "figure rc_scale $scale"
puts "figure wire_cap [format %.1f [expr {$ground + $coupling}]]"
puts "figure wire_res [format %.0f $resistance]"
write_spef $::env(SPEF)

read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SPEF)

# Drivers without parasitics are listed first, then drivers with some loads missing, each
# followed by those loads. A driver that is listed but loads nothing is a tie-off or a
# clock tree dummy and is left alone.
sta::redirect_string_begin
set failed [catch {report_parasitic_annotation -report_unannotated} message]
set annotation [sta::redirect_string_end]
if { $failed } {
  error "report_parasitic_annotation failed: $message"
}
puts -nonewline $annotation

set lines [split [string trimright $annotation "\n"] "\n"]
if { ![regexp {^Found ([0-9]+) unannotated drivers\.$} [lindex $lines 0] -> count] } {
  error "unexpected annotation line '[lindex $lines 0]'"
}
set drivers [lrange $lines 1 $count]
set index [expr {$count + 1}]
if { ![regexp {^Found ([0-9]+) partially unannotated drivers\.$} [lindex $lines $index] -> partial] } {
  error "unexpected annotation line '[lindex $lines $index]'"
}
set unannotated 0
foreach line $drivers {
  if { ![regexp {^ (\S+)$} $line -> name] } {
    error "unexpected unannotated driver line '$line'"
  }
  set pin [get_pins -quiet $name]
  if { $pin == "" } {
    set pin [get_ports -quiet $name]
  }
  if { $pin == "" } {
    error "unannotated driver $name is not a pin or port"
  }
  set net [get_nets -quiet -of_objects $pin]
  if { $net == "" || $net == "NULL" } {
    continue
  }
  set loads [concat [get_pins -quiet -of_objects $net -filter "direction == input"] \
    [get_ports -quiet -of_objects $net -filter "direction == output"]]
  if { [llength $loads] > 0 } {
    puts "unannotated net [get_full_name $net] with [llength $loads] loads"
    incr unannotated
  }
}
set listed 0
foreach line [lrange $lines [expr {$index + 1}] end] {
  if { [regexp {^ (\S+)$} $line -> name] } {
    puts "partially annotated net of $name"
    incr listed
  } elseif { ![regexp {^  \S+$} $line] } {
    error "unexpected partially unannotated line '$line'"
  }
}
if { $listed != $partial } {
  error "$partial partially unannotated drivers counted but $listed listed"
}
puts "figure unannotated [expr {$unannotated + $partial}]"

report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout}
report_check_types -max_slew -max_capacitance -max_fanout -violators

proc slack { min_max } {
  set value [worst_slack $min_max]
  if { $value > 1e20 } {
    error "no path is timed for $min_max"
  }
  return $value
}

puts "figure setup [slack -max]"
puts "figure hold [slack -min]"
puts "figure electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] \
  + [sta::max_fanout_violation_count]}]"
if { $::env(CORNER) == "slow" } {
  puts "figure antenna [check_antennas -report_file $::env(OUTDIR)/antennas.log]"
}
EOF

# slow with max RC, fast with min RC
for corner in slow fast; do
  case $corner in
    slow) lib=sg13g2_stdcell_slow_1p08V_125C.lib rc=1.11 ;;
    fast) lib=sg13g2_stdcell_fast_1p32V_m40C.lib rc=0.89 ;;
  esac
  CORNER=$corner CORNER_LIB=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/$lib \
    RESULTS=$results SDC=$root/flow/kosa_cal.sdc OUTDIR=$out RCX_RULES=$rules RC_SCALE=$rc \
    SPEF=$out/kosa_cal_$corner.spef \
    bash -c 'cd "$OUTDIR" && exec openroad -no_init -no_splash -threads 1 -exit timing.tcl' \
    > "$out/timing_$corner.log" 2>&1 || fail "timing at $corner failed, see $out/timing_$corner.log"
  [[ -s $out/kosa_cal_$corner.spef ]] || fail "missing $out/kosa_cal_$corner.spef"
done

number='^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$'

figure() {
  local value
  value=$(awk -v name="$2" '$1 == "figure" && $2 == name { print $3 }' "$out/timing_$1.log")
  [[ $value =~ $number ]] || fail "no $2 figure in $out/timing_$1.log"
  echo "$value"
}

declare -A scale cap res
for corner in slow fast; do
  unannotated=$(figure $corner unannotated)
  [[ $unannotated == 0 ]] ||
    fail "$unannotated loaded nets without parasitics at $corner, see $out/timing_$corner.log"
  scale[$corner]=$(figure $corner rc_scale)
  cap[$corner]=$(figure $corner wire_cap)
  res[$corner]=$(figure $corner wire_res)
done
cmp -s <(grep -v '^\*DATE' "$out/kosa_cal_slow.spef") <(grep -v '^\*DATE' "$out/kosa_cal_fast.spef") &&
  fail "the slow and fast SPEF files have the same parasitics"
awk -v cs="${cap[slow]}" -v cf="${cap[fast]}" -v rs="${res[slow]}" -v rf="${res[fast]}" \
  'BEGIN { exit !(cs > cf && rs > rf) }' || fail "the slow corner's wires are not slower than the fast corner's"

routing=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
  "$out/logs/ihp-sg13g2/kosa_cal/base/5_2_route.json") || fail "no routing DRC count in 5_2_route.json"
[[ $routing =~ ^[0-9]+$ ]] || fail "routing DRC count '$routing' is not a number"

# one item a marker in the DRC database
[[ -s $reports/6_drc.lyrdb ]] || fail "missing $reports/6_drc.lyrdb"
layout=$(grep -c '<item>' "$reports/6_drc.lyrdb" || true)
antenna=$(figure slow antenna)
electrical_slow=$(figure slow electrical)
electrical_fast=$(figure fast electrical)
electrical=$((electrical_slow + electrical_fast))
grep -qF 'design rules: sg13g2_minimal | layout cell: kosa_cal' "$reports/6_drc.lyrdb" ||
  fail "$reports/6_drc.lyrdb is not a report of the sg13g2_minimal deck"

setup_slow=$(figure slow setup)
hold_slow=$(figure slow hold)
setup_fast=$(figure fast setup)
hold_fast=$(figure fast hold)
worst=$(printf '%s\n' "$setup_slow" "$hold_slow" "$setup_fast" "$hold_fast" | sort -g | head -1)

for corner in slow fast; do
  echo "# rc $corner x${scale[$corner]}, ${cap[$corner]} fF and ${res[$corner]} ohm of wire"
done
echo "# routing drc $routing"
echo "# antenna $antenna"
echo "# klayout drc $layout"
echo "# slew, capacitance and fanout $electrical"
echo "violations = $((routing + antenna + layout + electrical))"
echo "# setup slow $setup_slow"
echo "# hold slow $hold_slow"
echo "# setup fast $setup_fast"
echo "# hold fast $hold_fast"
echo "worst_slack_ns = $worst"
