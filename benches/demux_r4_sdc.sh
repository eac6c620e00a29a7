#!/usr/bin/env bash
# The demultiplexer outputs' timing at the logic's pins against the figures of the flow's SDC, from one demux_r4 run.
set -euo pipefail

sdc=flow/constraint.sdc
log=$SIGNOFF_DIR/run.log
[ -s "$sdc" ] || { echo "$sdc missing" >&2; exit 1; }
[ -s "$log" ] || { echo "$log missing" >&2; exit 1; }

figure() {
  local value
  value=$(sed -n "s/^$1 = \([-+0-9.eE]*\)\$/\1/p" "$log" | tail -1)
  [ -n "$value" ] || { echo "$1 missing from $log" >&2; exit 1; }
  echo "$value"
}

# the one SDC line on the demultiplexer outputs with exactly these options
sdc_figure() {
  awk -v want="$1" '
    ($1 == "set_input_delay" || $1 == "set_input_transition") && $NF == "$demux_outputs" {
      key = $1
      for (i = 2; i < NF - 1; i++) if ($i ~ /^-(max|min|rise|fall)$/) key = key " " $i
      if (key == want) { value = $(NF - 1); lines++ }
    }
    END {
      if (lines != 1 || value !~ /^[0-9]+(\.[0-9]+)?$/) exit 1
      print value
    }' "$sdc" || { echo "no single numeric '$1' on the demultiplexer outputs in $sdc" >&2; exit 1; }
}

delay_max=$(figure ck2_fall_to_q_max_ps)
delay_min=$(figure ck2_fall_to_q_min_ps)
rise_max=$(figure output_rise_max_ps)
rise_min=$(figure output_rise_min_ps)
fall_max=$(figure output_fall_max_ps)
fall_min=$(figure output_fall_min_ps)
rises=$(figure output_rises)
falls=$(figure output_falls)
[ "${rises%.*}" -gt 0 ] && [ "${falls%.*}" -gt 0 ] || { echo "no whole rise or fall at the pins" >&2; exit 1; }

sdc_delay_max=$(sdc_figure "set_input_delay -max")
sdc_delay_min=$(sdc_figure "set_input_delay -min")
sdc_rise_max=$(sdc_figure "set_input_transition -rise -max")
sdc_rise_min=$(sdc_figure "set_input_transition -rise -min")
sdc_fall_max=$(sdc_figure "set_input_transition -fall -max")
sdc_fall_min=$(sdc_figure "set_input_transition -fall -min")

awk -v dmax="$delay_max" -v dmin="$delay_min" -v rmax="$rise_max" -v rmin="$rise_min" \
    -v fmax="$fall_max" -v fmin="$fall_min" -v sdmax="$sdc_delay_max" -v sdmin="$sdc_delay_min" \
    -v srmax="$sdc_rise_max" -v srmin="$sdc_rise_min" -v sfmax="$sdc_fall_max" -v sfmin="$sdc_fall_min" '
  function least(a, b) { return a < b ? a : b }
  BEGIN {
    late = sdmax - dmax
    early = dmin - sdmin
    printf "sdc_delay_late_margin_ps = %.2f\n", late
    printf "sdc_delay_early_margin_ps = %.2f\n", early
    printf "pin_delay_margin_ps = %.2f\n", least(late, early)
    slow_rise = srmax - rmax
    fast_rise = rmin - srmin
    slow_fall = sfmax - fmax
    fast_fall = fmin - sfmin
    printf "sdc_rise_slow_margin_ps = %.2f\n", slow_rise
    printf "sdc_rise_fast_margin_ps = %.2f\n", fast_rise
    printf "sdc_fall_slow_margin_ps = %.2f\n", slow_fall
    printf "sdc_fall_fast_margin_ps = %.2f\n", fast_fall
    printf "pin_transition_margin_ps = %.2f\n", least(least(slow_rise, fast_rise), least(slow_fall, fast_fall))
  }'
