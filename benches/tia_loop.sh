#!/usr/bin/env bash
# Loop gain of each TIA loop by Tian's double injection, on the TIA with the
# detector, pads and the LA through the lane top's route as its load, every other loop
# closed.
set -euo pipefail

source benches/common.sh

# loop, injection, LAs on the output, broken devices with the field of each
# that moves to the break (the n side follows from the p side)
loops="
shunt differential 1 Rfeedback_p:2
shunt_double_load differential 2 Rfeedback_p:2
shunt_common common 1 Rfeedback_p:2
active differential 1 Nactive_p:3
zero differential 1 Nfeedback2_p:3
"
# loops judged by their margin; the nested paths are judged by their gain
margined="shunt shunt_double_load shunt_common active"
# tia ports as the lane bench wires them
ports="inp:inp inn:inn outp:outp outn:outn vbn:vbn_tia vdd:vdd vss:0"

enter_run_folder

# the tia with one loop broken: the moved fields go to brk_p and brk_n, and
# the injection sources sit between each and the node it left
break_cells() {
  local devices=$1 phase=$2 out=$3
  awk -v devices="$devices" -v phase="$phase" '
    BEGIN {
      n = split(devices, list, ",")
      for (i = 1; i <= n; i++) {
        split(list[i], part, ":"); name = tolower(part[1])
        field[name] = part[2]; sub(/_p$/, "_n", name); field[name] = part[2]
      }
    }
    tolower($1) == ".subckt" && $2 == "tia" { inside = 1 }
    inside && (tolower($1) in field) {
      side = tolower($1) ~ /_n$/ ? "n" : "p"
      k = field[tolower($1)]
      if ((side in origin) && origin[side] != $k) { print "break nodes differ on side " side > "/dev/stderr"; bad = 1 }
      origin[side] = $k; $k = "brk_" side; hits++
    }
    inside && tolower($1) == ".ends" {
      print "Vinj_p brk_p " origin["p"] " dc 0 ac 0"
      print "Vinj_n brk_n " origin["n"] " dc 0 ac 0 " phase
      print "Iinj_p 0 brk_p dc 0 ac 0"
      print "Iinj_n 0 brk_n dc 0 ac 0 " phase
      print "* origin " origin["p"]
      inside = 0
    }
    { print }
    END { if (bad || hits != 2 * n) { print "break of " devices " moved " hits " fields" > "/dev/stderr"; exit 1 } }' \
    cells.inc > "$out"
}

# the driver-side node of the break as the deck names it
driver_node() {
  local node
  node=$(awk '$1 == "*" && $2 == "origin" { print $3 }' "$1")
  for pair in $ports; do
    [ "${pair%%:*}" = "$node" ] && { echo "${pair#*:}"; return; }
  done
  echo "xtia.$node"
}

# the tia in its place: bias, detector, pads, and the LAs through the lane
# top's route; extra lines go in after the tia
tia_netlist() {
  local cells=$1 loads=$2 extra=${3:-} k
  cat <<DECK
.include $SIGNOFF_HEADER
.include $cells
.include $root/benches/detector.inc

Vdd vdd 0 {vdd}
Iref 0 iref 20u
Rref iref 0 1meg
Xbias iref vbn_tia vbn_la vbs_la vbs_pi vdd 0 bias

* pattern held at the prbs7 mean
Vpat pat 0 dc 0.503937
Xdetector pat inp inn detector
Xpads inp inn pads
Xtia inp inn outp outn vbn_tia vdd 0 tia
$extra
Rcal cal_en_drive cal_en 1k
Vcal cal_en_drive 0 0
Xr_outp outp lainp 0 route path=1
Xr_outn outn lainn 0 route path=1
$(for k in $(seq 1 "$loads"); do echo "Xla$k lainp lainn la${k}_outp la${k}_outn cal_en vbn_la vbs_la vdd 0 la"; done)
.options klu
DECK
}

loop_deck() {
  local loop=$1 loads=$2 driver=$3 margin=$4
  echo "* tia loop $loop at $SIGNOFF_CORNER"
  tia_netlist "cells_$loop.inc" "$loads"
  cat <<DECK

.control
op
$(for device in nin_pmos_p nin_nmos_p ntail2 ntail3 nactive_p ntail_feedback2 ntail_zero; do
  echo "let ${device}_ua = abs(@n.xtia.$device[ids])*1e6"
  echo "echo \"${device}_ua = \$&${device}_ua\""
done)

* voltage injection
alter v.xtia.vinj_p acmag=1
alter v.xtia.vinj_n acmag=1
ac dec 50 1meg 200g
let tv = -v($driver)/v(xtia.brk_p)

* current injection
alter v.xtia.vinj_p acmag=0
alter v.xtia.vinj_n acmag=0
alter i.xtia.iinj_p acmag=1
alter i.xtia.iinj_n acmag=1
ac dec 50 1meg 200g
let ir = i(v.xtia.vinj_p)
let ti = ir/(1 - ir)
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db = db(loop)
meas ac lf_db find loop_db at=10meg
meas ac at_1g_db find loop_db at=1g
meas ac at_8g_db find loop_db at=8g
meas ac peak_db max loop_db
DECK
  if [ "$margin" = yes ]; then
    cat <<DECK
set wr_singlescale
set wr_vecnames
wrdata ${loop}_gain.txt loop
DECK
  fi
  cat <<DECK
.endc
.end
DECK
}

value_of() {
  awk -v n="$2" '$1 == n && $2 == "=" && $3 ~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/ { v = $3 } END { if (v == "") exit 1; print v }' "$1" \
    || { echo "no $2 in $1" >&2; exit 1; }
}

cpu_total=0
worst=""
while read -r loop injection loads devices; do
  [ -n "$loop" ] || continue
  phase=180
  [ "$injection" = common ] && phase=0
  break_cells "$devices" "$phase" "cells_$loop.inc"
  margin=no
  case " $margined " in *" $loop "*) margin=yes ;; esac
  loop_deck "$loop" "$loads" "$(driver_node "cells_$loop.inc")" "$margin" > "$loop.sp"
  rm -f "${loop}_gain.txt"
  /usr/bin/time -o "$loop.cpu" -f "%U %S" ngspice -b "$loop.sp" > "$loop.log" 2>&1 \
    || { tail -20 "$loop.log" >&2; echo "ngspice failed on $loop.sp" >&2; exit 1; }
  cpu_total=$(awk -v a="$cpu_total" 'NF == 2 { printf "%.1f", a + $1 + $2 }' "$loop.cpu")
  for figure in lf_db at_1g_db at_8g_db peak_db; do
    echo "${loop}_${figure} = $(value_of "$loop.log" "$figure")"
  done
  if [ "$margin" = yes ]; then
    "$meas" loop --file "${loop}_gain.txt" > "$loop.margin" \
      || { echo "no margin from ${loop}_gain.txt" >&2; exit 1; }
    pm=$(value_of "$loop.margin" pm_deg)
    for figure in pm_deg crossing_ghz crossings lf_phase_deg; do
      echo "${loop}_${figure} = $(value_of "$loop.margin" "$figure")"
    done
    worst=$(awk -v a="$worst" -v b="$pm" 'BEGIN { print (a == "" || b < a) ? b : a }')
  fi
done <<< "$loops"

# bias currents of the tia, from the shunt deck's operating point
for device in nin_pmos_p nin_nmos_p ntail2 ntail3 nactive_p ntail_feedback2 ntail_zero; do
  current=$(value_of shunt.log "${device}_ua")
  echo "${device}_ua = $current"
  awk -v i="$current" 'BEGIN { exit !(i > 20) }' || { echo "$device carries $current uA: the tia is not biased" >&2; exit 1; }
done

# closed tia kicked by 20 uA for 5 ps into inp once settled
kick_deck() {
  echo "* tia kick at $SIGNOFF_CORNER"
  tia_netlist cells.inc 1 "Ikick 0 inp PWL(0 0 ${kick_ps}p 0 $((kick_ps + 1))p 20u $((kick_ps + 5))p 20u $((kick_ps + 6))p 0)"
  cat <<DECK

.control
tran 0.1p $kick_stop 0 0.2p
let tlast = time[length(time) - 1]
echo "tlast = \$&tlast"
set wr_singlescale
set wr_vecnames
wrdata kick.txt v(outp)-v(outn)
.endc
.end
DECK
}

# Ringing of the kick response on the deviation from the mean of the 50 ps
# before the kick. The first peak is the first extremum of at least a fifth of
# the largest, so a small bump during the pulse is passed over and a growing ring
# is still caught. Extrema under 1% of the first peak are left out, as a slow
# tail there can give a false ratio. The frequency comes from the spacing of the
# peaks that are left, and the ratio is 0 when no peak is followed by another of
# its sign, that is when the ringing dies within a cycle.
kick_figures() {
  awk -v kick="$1" '
    function magnitude(x) { return x < 0 ? -x : x }
    function fail(message) { print message > "/dev/stderr"; failed = 1; exit 1 }
    BEGIN { number = "^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$" }
    NR == 1 { if ($1 != "time" || NF != 2) fail("kick table header is " $0); next }
    NF != 2 || $1 !~ number || $2 !~ number { fail("kick table line " NR " is " $0) }
    $1 + 0 <= last && NR > 2 { fail("kick table time goes back at line " NR) }
    { last = $1 + 0 }
    last < kick && last >= kick - 50e-12 { base += $2; counted++ }
    last >= kick { n++; time[n] = last; value[n] = $2 }
    END {
      if (failed) exit 1
      if (counted == 0 || n < 3) fail("kick table holds " counted " points before the kick and " n " after")
      for (i = 1; i <= n; i++) value[i] -= base / counted

      # A lobe runs between sign changes of the deviation and its peak is its largest
      # magnitude, so a wiggle on the slow tail, which never crosses zero, is no peak.
      for (i = 1; i <= n; i++) {
        if (value[i] == 0) continue
        side = value[i] > 0 ? 1 : -1
        if (side != current) { lobes++; current = side; at[lobes] = i }
        else if (magnitude(value[i]) > magnitude(value[at[lobes]])) at[lobes] = i
      }
      largest = 0
      for (k = 1; k <= lobes; k++) if (magnitude(value[at[k]]) > largest) largest = magnitude(value[at[k]])
      for (k = 1; k <= lobes && !first; k++) if (magnitude(value[at[k]]) >= largest / 5) first = k
      if (!first || largest == 0) fail("no peak in the kick response")
      peak = magnitude(value[at[first]])

      ratio = 0
      for (k = first; k <= lobes; k++) {
        v = value[at[k]]
        if (magnitude(v) < peak / 100) continue
        peaks++; latest = time[at[k]]
        side = v > 0 ? "+" : "-"
        if (side in held && magnitude(v) / held[side] > ratio) ratio = magnitude(v) / held[side]
        held[side] = magnitude(v)
      }
      if (peaks < 2) fail("no peak over 1% of the first after it in the kick response")

      for (i = n; i >= 1 && magnitude(value[i]) < peak / 100; i--) ;
      if (i == n) fail("kick response still over 1% of its first peak at the end of the run")

      printf "kick_ring_ghz = %.2f\n", (peaks - 1) / (latest - time[at[first]]) / 2e9
      printf "kick_peak_ratio = %.3f\n", ratio
      printf "kick_peaks = %d\n", peaks
      printf "kick_settle_ps = %.1f\n", (time[i] - kick) * 1e12
    }' "$2"
}

kick_ps=300
kick_stop=1e-9
kick_deck > kick.sp
rm -f kick.txt
run_ngspice kick.sp kick.log "$kick_stop"
cpu_total=$(awk -v a="$cpu_total" -v b="$cpu" 'BEGIN { printf "%.1f", a + b }')
kick_figures "${kick_ps}e-12" kick.txt > kick.figures || { echo "no kick figures from kick.txt" >&2; exit 1; }
cat kick.figures
ratio=$(value_of kick.figures kick_peak_ratio)
awk -v r="$ratio" 'BEGIN { exit !(r < 1) }' \
  || { echo "kick ringing grows: successive peaks in a ratio of $ratio" >&2; exit 1; }

echo "phase_margin_deg = $worst"
echo "cpu_s = $cpu_total"
