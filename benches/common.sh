# Shared parts of the command benches, sourced from the project root.

: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_DIR:?}" "${SIGNOFF_CORNER:?}" "${SIGNOFF_VDD:?}"
root=$(pwd)
# decks copied from the static benches include files by $ROOT, as signoff sets it for them
export ROOT=$root
meas=$root/build/bin/lanemeas
make -s -C "$root" meas >&2
[ -x "$meas" ] || { echo "lanemeas missing" >&2; exit 1; }
half=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')

# run folder with its own spiceinit, and the cells, with behavioural
# stand-ins swapped in for debugging only (LANE_STANDIN="tia la ...")
enter_run_folder() {
  cd "$SIGNOFF_DIR"
  cat > .spiceinit <<INIT
set num_threads=1
set ng_nomodcheck
osdi ${PDK_ROOT:-/opt/pdk}/asap7/models/osdi/bsimcmg.osdi
setcs sourcepath = ( \$sourcepath '$root' )
INIT
  local standin=${LANE_STANDIN:-} cell
  [ -z "$standin" ] || [ "${CI:-}" != true ] || { echo "stand-ins are for debugging, not for CI" >&2; exit 1; }
  awk -v drop=" $standin " '
    tolower($1) == ".subckt" { skip = index(drop, " " $2 " ") > 0 }
    !skip { print }
    tolower($1) == ".ends" { skip = 0 }' "$SIGNOFF_NETLIST" > cells.inc
  for cell in $standin; do
    echo ".include $root/benches/standin/$cell.sp" >> cells.inc
    echo "stand-in: $cell" >&2
  done
}

# the word-clock aggressor at the line rate, 16 mA with 50 ps edges
aggressor_source() {
  local node=$1 amplitude=$2
  awk -v r="${rate:-16e9}" -v n="$node" -v a="$amplitude" 'BEGIN {
    period = 32e9 / r
    printf "Iagg %s 0 PULSE(0 %s 0 50p 50p %gp %gn)\n", n, a, period * 500 - 50, period }'
}

# supply network into the die node vdie, the lane's pin vlane behind an
# ammeter, and the word-clock aggressor (scale 1 on, 0 off)
supply_network() {
  local aggressor=$1
  cat <<NET
Vsup vext 0 {vdd}
Rsup vext vl {0.2*res_scale}
Lsup vl vdie 0.5n
Cdie vdie 0 {1n*cap_scale}
$(aggressor_source vdie "{16m*$aggressor}")
Vmeas vdie vlane 0
NET
}

# detector with its pattern, pads and the bias reference
front_end_sources() {
  cat <<NET
.include $root/benches/detector.inc
.include pattern.inc
Xdet pat inp inn detector
Xpad inp inn pads
Iref 0 iref 20u
Rref iref 0 1meg
NET
}

# ngspice in the run folder, its CPU seconds in the variable cpu,
# and a check that the transient reached its stop time
run_ngspice() {
  local deck=$1 log=$2 stop=$3 last
  /usr/bin/time -o "$log.cpu" -f "%U %S" ngspice -b "$deck" > "$log" 2>&1 \
    || { tail -20 "$log" >&2; echo "ngspice failed on $deck" >&2; exit 1; }
  cpu=$(awk 'NF == 2 { printf "%.1f", $1 + $2 }' "$log.cpu")
  last=$(awk '/^tlast = / { print $3 }' "$log")
  awk -v t="$last" -v s="$stop" 'BEGIN { exit !(t != "" && t >= s * 0.9999) }' \
    || { echo "transient of $deck stopped at ${last:-?} of $stop" >&2; exit 1; }
}

# the LA's input-referred offset per volt of its low-pass differential,
# from the la_oc deck at this corner, for the R1 check
offset_loop_ratio() {
  { echo "* offset loop ratio at $SIGNOFF_CORNER"
    echo ".include $SIGNOFF_HEADER"
    echo ".include cells.inc"
    tail -n +2 "$root/benches/la_oc.sp"
  } > la_oc.sp
  ngspice -b la_oc.sp > la_oc.log 2>&1 || { tail -20 la_oc.log >&2; echo "ngspice failed on la_oc.sp" >&2; exit 1; }
  awk '$1 == "oc_ratio" && $3 ~ /^[-+0-9.eE]+$/ { print $3; found = 1 } END { exit !found }' la_oc.log \
    || { echo "no oc_ratio in la_oc.log" >&2; exit 1; }
}

# control lines that print each bias line's current a fin, read through the
# sense devices of benches/bias_lines.inc, and stop the deck on a line that
# did not start
bias_line_checks() {
  cat <<'CONTROL'
* bias lines at the operating point
* A line under 4 uA a fin, 40% of its 10 uA, is a bias that did not start, so the deck stops before any figure.
let line_vbn_tia_ua = -i(Vsense_tia)/10e-6
let line_vbn_la_ua = -i(Vsense_la)/10e-6
let line_vbs_la_ua = -i(Vsense_sla)/10e-6
let line_vbs_pi_ua = -i(Vsense_spi)/10e-6
echo "line_vbn_tia_ua = $&line_vbn_tia_ua"
echo "line_vbn_la_ua = $&line_vbn_la_ua"
echo "line_vbs_la_ua = $&line_vbs_la_ua"
echo "line_vbs_pi_ua = $&line_vbs_pi_ua"
let lines_low = (line_vbn_tia_ua lt 4) + (line_vbn_la_ua lt 4) + (line_vbs_la_ua lt 4) + (line_vbs_pi_ua lt 4)
if lines_low > 0
  echo "bias line under 4 uA a fin"
  quit 1
end
CONTROL
}

# one select bus of the lane's ports on a continuation line
bus() {
  local name=$1 bit line=""
  for ((bit = 31; bit >= 0; bit--)); do line="$line $name$bit"; done
  echo "+$line"
}

# the lane's static controls through 1 kOhm
control_level() { [ "$1" -eq 1 ] && echo "{vdd}" || echo 0; }

select_lines() {
  local name=$1 code=$2 k phase gray
  for ((k = 0; k < 16; k++)); do
    phase=$(( ((code + 15 - k) / 16) % 4 ))
    gray=$(( phase ^ (phase >> 1) ))
    echo "V${name}$((2*k+1)) c${name}$((2*k+1)) 0 $(control_level $(( (gray >> 1) & 1 )))"
    echo "R${name}$((2*k+1)) c${name}$((2*k+1)) ${name}$((2*k+1)) 1k"
    echo "V${name}$((2*k)) c${name}$((2*k)) 0 $(control_level $(( gray & 1 )))"
    echo "R${name}$((2*k)) c${name}$((2*k)) ${name}$((2*k)) 1k"
  done
}

trim_lines() {
  local name=$1 value=$2 magnitude bit sign=0
  magnitude=${value#-}
  [ "$value" -lt 0 ] && sign=1
  echo "V${name}5 c${name}5 0 $(control_level $sign)"
  echo "R${name}5 c${name}5 ${name}5 1k"
  for ((bit = 0; bit < 5; bit++)); do
    echo "V${name}${bit} c${name}${bit} 0 $(control_level $(( (magnitude >> bit) & 1 )))"
    echo "R${name}${bit} c${name}${bit} ${name}${bit} 1k"
  done
}

# data code (the edge code is 16 on) and the four slicer trims
lane_controls() {
  select_lines seld "$1"
  select_lines sele "$(( ($1 + 16) % 64 ))"
  trim_lines trd0_ "$2"
  trim_lines trd1_ "$3"
  trim_lines tre0_ "$4"
  trim_lines tre1_ "$5"
}

lane_outputs="d0q3 d0q2 d0q1 d0q0 d1q3 d1q2 d1q1 d1q0 e0q3 e0q2 e0q1 e0q0 e1q3 e1q2 e1q1 e1q0"

# the lane on its bench nodes, with vlane as its supply
lane_instance() {
  cat <<NET
Xlane inp inn ip in qp qn iref cal_en rstb
$(bus seld)
$(bus sele)
+ trd0_5 trd0_4 trd0_3 trd0_2 trd0_1 trd0_0 trd1_5 trd1_4 trd1_3 trd1_2 trd1_1 trd1_0
+ tre0_5 tre0_4 tre0_3 tre0_2 tre0_1 tre0_0 tre1_5 tre1_4 tre1_3 tre1_2 tre1_1 tre1_0
+ $lane_outputs ck2 ck2b
+ vlane 0 lane
NET
}

# the lane deck up to its control block: the lane on the controls of controls.inc,
# the supply network with the aggressor, detector and pads on pattern.inc, the
# quadrature clocks of the line rate, reset and calibration enable
lane_netlist() {
  local title=$1 cells=$2 period quarter high q
  read -r period quarter high < <(awk -v r="${rate:-16e9}" 'BEGIN { p = 2e12 / r; printf "%g %g %g\n", p, p / 4, p / 2 - 15 }')
  cat <<DECK
* $title
.include $SIGNOFF_HEADER
.include $cells
.include $root/circuits/lane.sp
.include controls.inc

* supply network, aggressor, detector and pads
$(supply_network 1)
$(front_end_sources)

* quadrature clocks through 100 Ohm
Vip cip 0 PULSE(0 {vdd} 0 15p 15p ${high}p ${period}p)
Vin cin 0 PULSE({vdd} 0 0 15p 15p ${high}p ${period}p)
Vqp cqp 0 PULSE(0 {vdd} ${quarter}p 15p 15p ${high}p ${period}p)
Vqn cqn 0 PULSE({vdd} 0 ${quarter}p 15p 15p ${high}p ${period}p)
Rip cip ip 100
Rin cin in 100
Rqp cqp qp 100
Rqn cqn qn 100

* reset and calibration enable
Vrst crst 0 PWL(0 0 0.5n 0 0.52n {vdd})
Rrst crst rstb 1k
Vcal ccal 0 0
Rcal ccal cal_en 1k

$(lane_instance)

* logic inputs
.param logic_load=1f
$(for q in $lane_outputs ck2 ck2b; do echo "Cl_$q $q 0 {logic_load}"; done)
DECK
}
