#!/usr/bin/env bash
# Installs what the build, the benches and the tests use on a fresh machine.
set -euo pipefail

packages="g++ make gawk time coreutils gnuplot-nox python3"
missing=""
for package in $packages; do
  dpkg -s "$package" >/dev/null 2>&1 || missing="$missing $package"
done
if [ -n "$missing" ]; then
  export DEBIAN_FRONTEND=noninteractive
  apt-get update -qq
  apt-get install -y -qq --no-install-recommends $missing >/dev/null
fi

# ngspice with OSDI, the ASAP7 models, Verilator, Icarus, Yosys, OpenROAD with its
# flow scripts, KLayout and signoff come with the machine
for tool in ngspice verilator iverilog yosys openroad klayout signoff; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done
[ -f "${PDK_ROOT:-/opt/pdk}/asap7/models/osdi/bsimcmg.osdi" ] || { echo "missing the ASAP7 OSDI models under ${PDK_ROOT:-/opt/pdk}" >&2; exit 1; }
[ -f "${FLOW_HOME:-/opt/orfs/flow}/platforms/asap7/config.mk" ] || { echo "missing the ORFS flow with its asap7 platform under ${FLOW_HOME:-/opt/orfs/flow}" >&2; exit 1; }
python3 -c 'import tomllib' 2>/dev/null || { echo "python3 with tomllib (3.11 or later) is needed by the crossed-corner script" >&2; exit 1; }
