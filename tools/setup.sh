#!/usr/bin/env bash
# Installs what the build, the benches and the tests use on a fresh machine.
set -euo pipefail

packages="g++ make gawk time coreutils util-linux gnuplot-nox python3"
missing=""
for package in $packages; do
  dpkg -s "$package" >/dev/null 2>&1 || missing="$missing $package"
done
if [ -n "$missing" ]; then
  export DEBIAN_FRONTEND=noninteractive
  apt-get update -qq
  apt-get install -y -qq --no-install-recommends $missing >/dev/null
fi

# ngspice with OSDI, the ASAP7 models, Verilator, Icarus, Yosys with its slang
# frontend, OpenROAD with its flow scripts, KLayout and signoff come with the machine
for tool in ngspice verilator iverilog vvp yosys openroad klayout signoff; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done
ngspice -v 2>&1 | grep -q 'ngspice-4[5-9]' || { echo "ngspice 45 or later is needed for the OSDI models and KLU" >&2; exit 1; }
verilator --version | grep -q '^Verilator [5-9]\.' || { echo "Verilator 5 or later is needed by the model and the logic's lint" >&2; exit 1; }
yosys -q -p 'help read_slang' >/dev/null 2>&1 || { echo "yosys lacks the slang frontend (read_slang) that the logic's synthesis check uses" >&2; exit 1; }
[ -f "${PDK_ROOT:-/opt/pdk}/asap7/models/osdi/bsimcmg.osdi" ] || { echo "missing the ASAP7 OSDI models under ${PDK_ROOT:-/opt/pdk}" >&2; exit 1; }
[ -n "${FLOW_HOME:-}" ] || { echo "FLOW_HOME must name the ORFS flow folder for the flow bench" >&2; exit 1; }
[ -f "$FLOW_HOME/platforms/asap7/config.mk" ] || { echo "missing the ORFS flow with its asap7 platform under $FLOW_HOME" >&2; exit 1; }

# tomllib, which the bench-run, corner, crossed-corner and wire-load scripts and their tests import
python3 -c 'import sys; sys.exit(sys.version_info < (3, 11))' \
  || { echo "python3 3.11 or later is needed, found $(python3 --version 2>&1)" >&2; exit 1; }
