#!/usr/bin/env bash
# stim_ctrl through the stock OpenROAD flow, then its worst slack at each corner: run.sh [FOLDER]
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
out=${1:-${SIGNOFF_DIR:-}}
if [ -z "$out" ]; then
  echo "usage: flow/run.sh FOLDER (or set SIGNOFF_DIR)" >&2
  exit 2
fi
mkdir -p "$out"
out=$(cd "$out" && pwd)

# Yosys's abc hangs where TMPDIR is long
export TMPDIR=/tmp
export NUM_CORES=2

flow=(make --no-print-directory -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$out")
cd "$out"

# Start clean, so that a changed setting never meets an old result
rm -rf {logs,objects,reports,results}/sky130hd/stim_ctrl timing
"${flow[@]}" finish

# Each corner alone, with its own extraction: slow with maximum RC, fast with minimum
results=$("${flow[@]}" print-RESULTS_DIR | sed -n 's/^RESULTS_DIR: //p')
mkdir -p timing
for corner in slow fast; do
  case $corner in
    slow) rc=max ;;
    fast) rc=min ;;
  esac
  lib=$("${flow[@]}" print-"${corner^^}"_LIB_FILES | sed -n "s/^${corner^^}_LIB_FILES: //p")
  FLOW_ODB=$results/6_final.odb FLOW_LIB=$lib FLOW_SDC=$here/stim_ctrl.sdc \
  FLOW_RULES=$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A.$rc.calibre \
  FLOW_SPEF=$out/timing/$corner.spef \
    openroad -exit -no_init -threads "$NUM_CORES" "$here/slack.tcl" 2>&1 | tee "timing/$corner.log"
done
