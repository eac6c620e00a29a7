# Threshold mismatch of both interpolators and clock buffers, written as the lane model's
# clock_mismatch.txt. Sourced after benches/blocks.sh and shared_blocks.

mismatch_codes="0 40"
mismatch_seeds=4
mismatch_sigma=0.015
mismatch_end=875
mismatch_settle_limit=0.1

# select levels of one interpolator at one code, as alter commands of its static sources
select_levels() {
  local name=$1 code=$2
  awk -v name="$name" -v code="$code" -v vdd="$SIGNOFF_VDD" 'BEGIN {
    for (bit = 0; bit < 32; bit++) {
      k = int(bit / 2)
      phase = int((code + 15 - k) / 16) % 4
      gray = (phase == 0) ? 0 : (phase == 1) ? 1 : (phase == 2) ? 3 : 2
      level = (bit % 2 == 1) ? int(gray / 2) % 2 : gray % 2
      printf "alter v%s%d dc = %s\n", name, bit, level ? vdd : 0
    }
  }'
}

measure_clock_mismatch() {
  local out=$1 run_folder saved_cpu=$blocks_cpu
  out=$(cd "$out" && pwd)
  run_folder=$(pwd)
  mkdir -p clock_mismatch
  cp .spiceinit clock_mismatch/
  cd clock_mismatch
  blocks_cpu=0

  # Every code is a transient of its own from the operating point, so that no code
  # carries the settling of the one before. The buffers' duty settles over some seven
  # periods at ss, so each code is read on the last clock rise before 875 ps, and the
  # rise before it checks that the changes settled.
  local end=$mismatch_end stop codes=($mismatch_codes)
  stop=$(awk -v e="$end" 'BEGIN { printf "%.4e", (e + 40) * 1e-12 }')

  # The clock deck of the block stage on the cells named. The slicers are left out as
  # there: clocked as loads they moved the changes of one seed at tt by 0.05 ps at most
  # and doubled the deck's cost.
  mismatch_deck() {
    local name=$1 copies=$2 bit code; shift 2
    { block_header "clock path at $(wc -w <<< "$mismatch_codes") codes, $name"
      [ -z "$copies" ] || echo ".include $copies"
      cat <<NET
Vdd vdd 0 {vdd}
Iref 0 iref 20u
Rref iref 0 1meg
Xbias iref vbn_tia vbn_la vbs_la vbs_pi vdd 0 bias
$(bench_clocks)
$(for bit in $(seq 0 31); do
  echo "Vseld$bit cseld$bit 0 0"
  echo "Rseld$bit cseld$bit seld$bit 1k"
  echo "Vsele$bit csele$bit 0 0"
  echo "Rsele$bit csele$bit sele$bit 1k"
done)
$(clock_path none "$@")

.options klu
.control
set wr_singlescale
set wr_vecnames
$(for code in $mismatch_codes; do
  select_levels seld "$code"
  select_levels sele $(((code + 16) % 64))
  echo "tran 1p $stop 0 1p"
  echo "let tlast = time[length(time) - 1]"
  echo "echo \"reached = \$&tlast $stop\""
  echo "wrdata wave_${name}_$code.txt v(clk_d) v(clk_db) v(clk_e) v(clk_eb)"
  echo "destroy all"
done)
.endc
.end
NET
    } > $name.sp
    block_run $name.sp ${#codes[@]}
  }
  run_files() { local code list=""; for code in $mismatch_codes; do list="$list${list:+,}wave_$1_$code.txt"; done; echo "$list"; }

  mismatch_deck matched ""

  # seed k draws the data and edge interpolators and buffers from tool seeds 4k to 4k + 3
  local seed copy index seeds=()
  for ((seed = 1; seed <= mismatch_seeds; seed++)); do
    : > copies_$seed.inc
    index=0
    for copy in pi:mm_pid pi:mm_pie clkbuf:mm_ckd clkbuf:mm_cke; do
      "$meas" mismatch --netlist "$blocks_run/cells.inc" --cell "${copy%%:*}" --name "${copy#*:}" \
        --seed $((4 * seed + index)) --sigma "$mismatch_sigma" >> copies_$seed.inc
      index=$((index + 1))
    done
    mismatch_deck seed_$seed "copies_$seed.inc" mm_pid mm_pie mm_ckd mm_cke
    seeds+=(--seed "$(run_files seed_$seed)")
  done

  local code_options=()
  for code in $mismatch_codes; do code_options+=(--code "$code"); done
  "$meas" clockpath --matched "$(run_files matched)" "${seeds[@]}" "${code_options[@]}" --end "${end}p" \
    --vth "$half" --settle-limit "${mismatch_settle_limit}p" --table table.txt > summary.txt
  block_table table.txt "code d0_ps d1_ps e0_ps e1_ps" ${#codes[@]}
  local worst sigma_mv
  worst=$(block_value summary.txt clock_mismatch_worst_seed)
  sigma_mv=$(awk -v s="$mismatch_sigma" 'BEGIN { print s * 1e3 }')
  cp table.txt "$out/clock_mismatch.txt"
  cat > "$out/clock_mismatch_figures.txt" <<FIGURES
seed = $worst
seeds = $mismatch_seeds
sigma_mv = $sigma_mv
FIGURES

  cat summary.txt
  echo "clock_mismatch_sigma_mv = $sigma_mv"
  echo "clock_mismatch_cpu_s = $blocks_cpu"
  blocks_cpu=$saved_cpu
  cd "$run_folder"
}
