#!/usr/bin/env bash
# KLayout markers of each of the kit's flops cut out of its GDS alone, under the run-time decks of a flow run.
set -euo pipefail

flow=${1:-build/flow}/flow
gds=$FLOW_HOME/platforms/asap7/gds/asap7sc7p5t_28_R_220121a.gds
parts=(rest enclosure_2nm enclosure_5nm)
for part in "${parts[@]}"; do
  [ -f "$flow/$part.lydrc" ] || { echo "no deck $part in $flow (make flow first)" >&2; exit 1; }
done
[ -f "$gds" ] || { echo "no kit GDS $gds" >&2; exit 1; }

work=$(realpath -m "$flow/../flop_markers")
mkdir -p "$work"
cells=$(strings "$gds" | grep -E '^(DFF|DHL|DLL)[A-Za-z0-9]*_ASAP7_75t_R$' | sort -u)
[ -n "$cells" ] || { echo "no flop found in $gds" >&2; exit 1; }

# one GDS a cell, its own hierarchy kept
"${PYTHON_EXE:-python3}" - "$gds" "$work" $cells <<'PY'
import sys
import klayout.db as db

source, work, names = sys.argv[1], sys.argv[2], sys.argv[3:]
for name in names:
    layout = db.Layout()
    layout.read(source)
    keep = layout.cell(name).cell_index()
    for top in list(layout.top_cells()):
        if top.cell_index() != keep:
            top.prune_cell()
    layout.write(f"{work}/{name}.gds")
PY

for cell in $cells; do
  total=0
  for part in "${parts[@]}"; do
    klayout -zz -rd in_gds="$work/$cell.gds" -rd report_file="$work/$cell.$part.lyrdb" \
      -r "$flow/$part.lydrc" > "$work/$cell.$part.log" 2>&1 \
      || { tail -5 "$work/$cell.$part.log" >&2; echo "the deck $part failed on $cell" >&2; exit 1; }
    count=$(grep -c "<value>" "$work/$cell.$part.lyrdb" || true)
    total=$((total + count))
  done
  rules=$({ grep -h -o "<category>'[^<]*'</category>" "$work/$cell".*.lyrdb || true; } | sed "s/<[^>]*>//g; s/'//g" \
    | sort | uniq -c | awk '{ printf "%s%s %s", (NR > 1 ? ", " : ""), $2, $1 }')
  echo "$cell markers = $total${rules:+ ($rules)}"
done
