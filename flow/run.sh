#!/usr/bin/env bash
# Calibration logic through the stock OpenROAD flow, then its three figures
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/flow"
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
export FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"

# fresh work area
rm -rf "$work"
mkdir -p "$work"
if [ -z "${HOME:-}" ] || [ ! -w "$HOME" ]; then
  mkdir -p "$work/home"
  export HOME="$work/home"
fi

# stock flow, two cores
# It runs from the work area, so that any file a tool drops in its working
# folder lands there too. An outer make's flags are dropped, so that `make flow`
# runs the same flow as the script alone.
unset MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES
start=$(date +%s)
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
      WORK_HOME="$work" NUM_CORES=2 finish > "$work/flow.log" 2>&1); then
  tail -30 "$work/flow.log"
  echo "flow: the OpenROAD flow failed, its log is $work/flow.log"
  exit 1
fi
echo "flow: $(( $(date +%s) - start )) s"

cd "$root"
python3 -m pislew.flow_report "$work"
