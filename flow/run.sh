#!/usr/bin/env bash
# The lane logic through the stock ORFS flow on ASAP7, routed and timed at the slow and fast corners.
set -euo pipefail

root=$(pwd)
run_dir=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")
# The flow's threads, all of the machine's by default: its results do not
# depend on the count (every stage's database had the same hash with 4 and 8),
# and sign-off runs it twice, for its rows and again for a fault. nproc would follow the
# OMP_NUM_THREADS=1 that sign-off gives a bench, so that is dropped for it.
cores=${NUM_CORES:-$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)}
: "${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}"
command -v openroad > /dev/null || { echo "openroad missing" >&2; exit 1; }
command -v yosys > /dev/null || { echo "yosys missing" >&2; exit 1; }
command -v klayout > /dev/null || { echo "klayout missing" >&2; exit 1; }

# run folder
rm -rf "$run_dir/flow"
mkdir -p "$run_dir/flow/rtl"
flow=$run_dir/flow
cp flow/config.mk flow/constraint.sdc "$flow/"
cp rtl/files.f "$flow/rtl/"
while read -r source; do
  [ -n "$source" ] && cp "$source" "$flow/rtl/"
done < rtl/files.f

# The placer's buffer removal would take the cell that carries a generated
# clock, and the clock with it, so that cell is kept.
# global_connect skips a cell marked dont_touch, so the kept cell's supply
# pins are connected here, before it is marked.
cat > "$flow/keep_clocks.tcl" <<'TCL'
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^VSS$} -ground
global_connect
foreach clock [all_clocks] {
  if { [get_property $clock is_generated] } {
    foreach pin [get_property $clock sources] {
      set_dont_touch [get_cells -of_objects $pin]
      puts "kept [get_full_name [get_cells -of_objects $pin]] for [get_name $clock]"
    }
  }
}
TCL

# The power grid: M1 and M2 rails under every row, M5 stripes, and the
# block's supply pins on M5. The kit's KLayout deck asks that a cut be as
# wide as the metal above it across that metal's run (V2.M3.AUX.2,
# V4.M5.AUX.2), and it checks V5 against M6 as if M6 ran upright
# (V5.M6.AUX.2), while the kit's M6 runs across. The stock grid's via arrays
# under its stripes of 0.12 um on M5 and 0.288 um on M6 broke all three, and
# its M4 pads, off the M4 tracks, drew signal wire ends within 40 nm of
# their tips (M4.S.3). Here the M5 stripes are 0.216 um wide, so that the
# kit's rule M5_M4widePWR0p864 puts one V4 bar across the stripe; each
# rail-to-stripe stack has one V2 and one V3 cut, in the kit's own single-cut
# vias; and nothing is drawn on M6, so no V5 is drawn (config.mk routes the
# signals on M2 to M5).
cat > "$flow/pdn.tcl" <<'TCL'
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {top} -voltage_domains {CORE} -pins {M5}
add_pdn_stripe -grid {top} -layer {M1} -width {0.018} -pitch {0.54} -offset {0} -followpins
add_pdn_stripe -grid {top} -layer {M2} -width {0.018} -pitch {0.54} -offset {0} -followpins
add_pdn_stripe -grid {top} -layer {M5} -width {0.216} -spacing {0.072} -pitch {5.4} -offset {0.300}
add_pdn_connect -grid {top} -layers {M1 M2}
add_pdn_connect -grid {top} -layers {M2 M5} -max_columns 1
TCL

# The flow drops SDC_FILE before the tree is built, so the SDC comes back
# under a name of its own for the repair after the tree, with the derates
# that the figures below are timed with.
cat > "$flow/post_cts.tcl" <<'TCL'
set ::clock_tree_built 1
source $::env(LANE_FLOW_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
TCL
export LANE_FLOW_SDC=$flow/constraint.sdc

# The KLayout deck's rules below M2 check the kit's own cells, which the flow
# places but does not draw, and on this layout they had not finished after
# twelve minutes. The run-time copy keeps the rules of the routing layers,
# M2 and V1 up. Its two checks of V1's enclosure by M1 took two thirds of
# its time on one core, so each runs in a deck of its own beside the rest,
# with the same layers, and the markers of the three are added.
deck=$FLOW_HOME/platforms/asap7/drc/asap7.lydrc
split_deck() {
  awk -v part="$1" '
    /^###   WELL/ { skip = 1 }
    /^###   M2/ { skip = 0; rules = 1 }
    /^##########################################################\r?$/ && rules { rules = 0 }
    /^threads\(/ { print "threads(1)"; next }
    skip { next }
    { two = index($0, "m1.enclosing(v1, 2.nm") > 0; five = index($0, "m1.enclosing(v1, 5.nm") > 0 }
    part == "rest" { if (!two && !five) print; next }
    !rules { print; next }
    part == "enclosure_2nm" && two { print }
    part == "enclosure_5nm" && (five || /^m1ovlp5v1 = /) { print }' "$deck" > "$flow/$1.lydrc"
}
drc_parts=(rest enclosure_2nm enclosure_5nm)
for part in "${drc_parts[@]}"; do
  split_deck "$part"
done
grep -q "^###   V1" "$flow/rest.lydrc" && ! grep -q "^###   WELL" "$flow/rest.lydrc" \
  && [ "$(cat "$flow"/*.lydrc | grep -c "^threads(1)")" -eq 3 ] \
  && [ "$(grep -c "m1.enclosing(v1, 2.nm" "$flow/enclosure_2nm.lydrc")" -eq 1 ] \
  && [ "$(grep -c "m1.enclosing(v1, 5.nm" "$flow/enclosure_5nm.lydrc")" -eq 1 ] \
  && [ "$(grep -c "m1.enclosing(v1, [25].nm" "$flow/rest.lydrc")" -eq 0 ] \
  || { echo "the KLayout deck is not laid out as expected" >&2; exit 1; }

# Two rules of the kit's KLayout deck that the router's technology LEF does
# not carry, in a run-time copy of the LEF:
# - The kit's LEF keeps the corners of M4 and M5 wires out of a zone 24.25 nm
#   beside each line end, which the deck's rules M4.S.5 and M5.S.5 (wires on
#   adjacent tracks side by side for 0 or at least 44 nm) rely on. On the
#   1 nm grid the router reads it as 24 nm, so the zone ends on the
#   neighbouring track's edge and lets a wire end there with any overlap.
#   The copy gives the zone 25 nm on M5 and 48 nm on M4, where M4.S.3 and
#   M4.S.4 ask 40 nm between the tips of any two M4 shapes less than 48 nm
#   apart across, the grid's M4 pads off the tracks among them.
# - V1.S.4 asks 27 nm corner to corner between a V1 at an M2 wire's end and
#   one inside a wire, which the LEF's 18 nm V1 spacing lets two diagonal
#   neighbours on adjacent M1 columns and M2 tracks break (25.5 nm). The
#   copy asks 27 nm between any two V1, which the deck asks only of that
#   pair and of two V1 at wire ends (30 nm); it forbids those diagonal
#   neighbours also where both V1 lie inside wires (23 nm in the deck).
tech_lef=$flow/tech.lef
awk '
  /^LAYER / { layer = $2 }
  /^END / { layer = "" }
  layer == "M4" && /EOLKEEPOUT 0[.]025 EXTENSION 0[.]048 0[.]02425 0[.]048/ {
    sub(/0[.]02425/, "0.048"); changed++ }
  layer == "M5" && /EOLKEEPOUT 0[.]025 EXTENSION 0[.]048 0[.]02425 0[.]048/ {
    sub(/0[.]02425/, "0.025"); changed++ }
  layer == "V1" && /^ SPACING 0[.]018 ;/ { sub(/0[.]018/, "0.027"); changed++ }
  { print }
  END { if (changed != 3) exit 1 }' "$FLOW_HOME/platforms/asap7/lef/asap7_tech_1x_201209.lef" > "$tech_lef" \
  || { echo "the technology LEF is not laid out as expected" >&2; exit 1; }

# Cut out of the GDS alone, the kit's flops with a reset or on the rising
# edge carry V1.S.4 markers under the KLayout deck, and DFFLQNx1, DFFLQNx2
# and DFFLQx4 none, so synthesis and repair get only those three, added to
# the platform's own list. The platform sets its list after the design's
# configuration, so the whole list goes on the command line.
clean_flops="DFFLQNx1_ASAP7_75t_R DFFLQNx2_ASAP7_75t_R DFFLQx4_ASAP7_75t_R"
platform_dont_use=$(make -s -C "$FLOW_HOME" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$flow" print-DONT_USE_CELLS \
  | sed -n "s/^DONT_USE_CELLS: //p")
[ -n "$platform_dont_use" ] || { echo "no platform dont_use list" >&2; exit 1; }
dont_use="$platform_dont_use DFFH* DFFASR* DFFLQNx3* DHL* DLL*"

/usr/bin/time -o "$run_dir/flow_time.txt" -f "%e %U %S" \
  make -C "$FLOW_HOME" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$flow" NUM_CORES="$cores" TECH_LEF="$tech_lef" \
  DONT_USE_CELLS="$dont_use" finish \
  > "$run_dir/flow.log" 2>&1 || { tail -30 "$run_dir/flow.log" >&2; echo "the flow stopped" >&2; exit 1; }
results=$flow/results/asap7/lane_logic/base
reports=$flow/reports/asap7/lane_logic/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$results/6_final.gds" "$results/6_final.v" "$reports/5_route_drc.rpt"; do
  [ -f "$file" ] || { echo "the flow left no $file" >&2; exit 1; }
done

# registers and latches of the routed netlist, each of a clean flop
awk '$1 ~ /^(DFF|SDF|DHL|DLL|ICG)[A-Za-z0-9]*_ASAP7_75t_[RLS]+$/ { print $1 }' "$results/6_final.v" \
  | sort | uniq -c > "$run_dir/flops.txt"
cat "$run_dir/flops.txt" >&2
[ -s "$run_dir/flops.txt" ] || { echo "no flop found in the routed netlist" >&2; exit 1; }
marked=$(awk -v clean="$clean_flops" '
  BEGIN { n = split(clean, names, " "); for (i = 1; i <= n; i++) allowed[names[i]] = 1 }
  !($2 in allowed) { print $2 }' "$run_dir/flops.txt")
[ -z "$marked" ] || { echo "the routed logic holds flops other than $clean_flops: $marked" >&2; exit 1; }

drc_jobs=()
for part in "${drc_parts[@]}"; do
  /usr/bin/time -o "$run_dir/drc_$part.time" -f "%e %U %S" \
    klayout -zz -rd in_gds="$results/6_final.gds" -rd report_file="$reports/drc_$part.lyrdb" \
    -r "$flow/$part.lydrc" > "$run_dir/drc_$part.log" 2>&1 &
  drc_jobs+=("$!")
done
drc_failed=0
for job in "${drc_jobs[@]}"; do
  wait "$job" || drc_failed=1
done
drc_violations=0
for part in "${drc_parts[@]}"; do
  [ "$drc_failed" -eq 0 ] && [ -f "$reports/drc_$part.lyrdb" ] \
    || { tail -20 "$run_dir/drc_$part.log" >&2; echo "the KLayout deck $part failed" >&2; exit 1; }
  count=$(grep -c "<value>" "$reports/drc_$part.lyrdb" || true)
  echo "KLayout markers in $part: $count" >&2
  drc_violations=$((drc_violations + count))
done
read -r wall user system < "$run_dir/flow_time.txt"
drc_wall=0
for part in "${drc_parts[@]}"; do
  read -r part_wall part_user part_system < "$run_dir/drc_$part.time"
  drc_wall=$(awk -v a="$drc_wall" -v b="$part_wall" 'BEGIN { print (b > a ? b : a) }')
  user=$(awk -v a="$user" -v b="$part_user" -v c="$part_system" 'BEGIN { print a + b + c }')
done
wall=$(awk -v a="$wall" -v b="$drc_wall" 'BEGIN { print a + b }')

# violations left by the router
route_violations=$(grep -c "^violation type" "$reports/5_route_drc.rpt" || true)
logged=$(awk '/Number of violations = / { count = $NF } END { sub(/[.]$/, "", count); print count }' \
  "$flow/logs/asap7/lane_logic/base/5_2_route.log")
[[ $route_violations =~ ^[0-9]+$ && $logged == "$route_violations" ]] \
  || { echo "unparsed violation reports (router's log $logged, report $route_violations)" >&2; exit 1; }

# one corner loaded at a time, on the extracted layout, with the derates
cat > "$run_dir/timing.tcl" <<'TCL'
source $::env(PLATFORM_TCL)
foreach library $::env(TIMING_LIBS) { read_liberty $library }
read_db $::env(TIMING_RESULTS)/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(LANE_FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TIMING_RESULTS)/6_final.spef
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set unconstrained 0
foreach finding [sta::check_timing_cmd 0 0 0 1 1 1 1] {
  puts "finding: [lindex $finding 0]"
  if { [string match "*unconstrained endpoint*" [lindex $finding 0]] } {
    set unconstrained [expr { [llength $finding] - 1 }]
  }
}
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} > $::env(TIMING_CORNER)_setup.rpt
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} > $::env(TIMING_CORNER)_hold.rpt
puts "result setup_ps [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "result hold_ps [sta::format_time [sta::worst_slack_cmd min] 4]"
puts "result unconstrained $unconstrained"
TCL

libraries() {
  make -s -C "$FLOW_HOME" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$flow" "print-$1" \
    | sed -n "s/^$1: //p"
}
export TIMING_RESULTS=$results
export PLATFORM_TCL=$FLOW_HOME/platforms/asap7/liberty_suppressions.tcl
number='^-?[0-9]+([.][0-9]+)?$'
declare -A slack
unconstrained=0
cd "$run_dir"
for corner in slow fast; do
  upper=${corner^^}
  TIMING_LIBS=$(libraries "${upper}_LIB_FILES")
  [ -n "$TIMING_LIBS" ] || { echo "no $corner libraries" >&2; exit 1; }
  TIMING_CORNER=$corner TIMING_LIBS=$TIMING_LIBS \
    openroad -no_init -no_splash -threads "$cores" -exit timing.tcl > "timing_$corner.log" 2>&1 \
    || { tail -20 "timing_$corner.log" >&2; echo "timing at $corner failed" >&2; exit 1; }
  grep "^finding: " "timing_$corner.log" >&2 || true
  setup=$(awk '$1 == "result" && $2 == "setup_ps" { print $3 }' "timing_$corner.log")
  hold=$(awk '$1 == "result" && $2 == "hold_ps" { print $3 }' "timing_$corner.log")
  open=$(awk '$1 == "result" && $2 == "unconstrained" { print $3 }' "timing_$corner.log")
  [[ $setup =~ $number && $hold =~ $number && $open =~ ^[0-9]+$ ]] \
    || { echo "unparsed timing at $corner: setup '$setup', hold '$hold', unconstrained '$open'" >&2; exit 1; }
  slack[setup_$corner]=$setup
  slack[hold_$corner]=$hold
  unconstrained=$((unconstrained > open ? unconstrained : open))
done

echo "route_violations = $route_violations"
echo "drc_violations = $drc_violations"
echo "violations = $((route_violations + drc_violations))"
for corner in slow fast; do
  for check in setup hold; do
    awk -v name="${check}_slack_${corner}_ns" -v ps="${slack[${check}_$corner]}" \
      'BEGIN { printf "%s = %.4f\n", name, ps / 1000 }'
  done
done
echo "unconstrained_endpoints = $unconstrained"
echo "flow_wall_s = $wall"
awk -v user="$user" -v kernel="$system" 'BEGIN { printf "flow_cpu_s = %.1f\n", user + kernel }'
[ "$unconstrained" -eq 0 ] || { echo "$unconstrained endpoints are unconstrained" >&2; exit 1; }
