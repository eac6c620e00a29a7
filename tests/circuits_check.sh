#!/usr/bin/env bash
# Rules of every circuit file: transistors, R and C only, every R and C scaled
# by its corner factor, and a wire-load capacitor on every internal net.
set -u
cd "$(dirname "$0")/.."

passed=0
failed=0
for file in circuits/*.sp; do
  report=$(awk '
    function flush() {
      if (name == "") return
      for (net in nets) if (!(net in ports) && !(net in wired) && net != "0")
        problems = problems sprintf(" %s: net %s has no wire load;", name, net)
    }
    /^\*/ || /^$/ { next }
    /^\+/ { if (inports) { for (i = 2; i <= NF; i++) ports[$i] = 1 } ; next }
    tolower($1) == ".subckt" {
      flush(); name = $2; delete nets; delete ports; delete wired; inports = 1
      for (i = 3; i <= NF; i++) ports[$i] = 1
      next
    }
    { inports = 0 }
    tolower($1) == ".ends" { flush(); name = ""; next }
    /^[Nn]/ { for (i = 2; i <= 5; i++) nets[$i] = 1; next }
    /^[Xx]/ { last = NF; while (last > 2 && $last ~ /=/) last--
              for (i = 2; i < last; i++) nets[$i] = 1; next }
    /^[Rr]/ { nets[$2] = 1; nets[$3] = 1
              if ($0 !~ /res_scale/) problems = problems sprintf(" %s: %s not scaled by res_scale;", name, $1); next }
    /^[Cc]/ { if ($1 ~ /^[Cc]w_/) { wired[$2] = 1 } else { nets[$2] = 1; nets[$3] = 1 }
              if ($0 !~ /cap_scale/) problems = problems sprintf(" %s: %s not scaled by cap_scale;", name, $1); next }
    /^\./ { next }
    { problems = problems sprintf(" %s: element %s is neither a transistor, R, C nor a subcircuit;", name, $1) }
    END { print problems }' "$file")
  if [ -z "$report" ]; then
    echo "pass  $file"
    passed=$((passed + 1))
  else
    echo "FAIL  $file:$report"
    failed=$((failed + 1))
  fi
done
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
