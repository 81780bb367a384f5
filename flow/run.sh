#!/usr/bin/env bash
# Correlator through the stock OpenROAD flow, then timing, power, the kit's DRC and the figures
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
cores=${FLOW_CORES:-1}

fail() { echo "flow: $*" >&2; exit 2; }

for tool in openroad yosys klayout; do
    command -v "$tool" >/dev/null || fail "$tool is not on PATH"
done
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
[ -f "$FLOW_HOME/Makefile" ] || fail "the OpenROAD flow is missing under $FLOW_HOME"
drc_runner=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
[ -f "$drc_runner" ] || fail "the kit's DRC runner is missing: $drc_runner"
lib_dir=$FLOW_HOME/platforms/ihp-sg13g2/lib

rm -rf "$work"
mkdir -p "$work/timing" "$work/drc"

# stock flow, synthesis to final GDS
echo "flow: stock flow on $cores thread(s), log in $work/flow.log"
make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="$cores" OPENROAD_EXE="$(command -v openroad)" YOSYS_EXE="$(command -v yosys)" finish \
    > "$work/flow.log" 2>&1 || { tail -n 20 "$work/flow.log" >&2; fail "the flow stopped, see $work/flow.log"; }

# timing at each corner in its own session, power at the typical library
results=$work/results/ihp-sg13g2/correlator/base
for corner in slow:sg13g2_stdcell_slow_1p08V_125C:timing fast:sg13g2_stdcell_fast_1p32V_m40C:timing \
              typical:sg13g2_stdcell_typ_1p20V_25C:power; do
    IFS=: read -r name liberty task <<< "$corner"
    CORNER_LIBERTY=$lib_dir/$liberty.lib CORNER_TASK=$task CORNER_REPORT=$work/timing/$name.rpt \
    FLOW_RESULTS=$results FLOW_SDC=$root/flow/constraint.sdc \
        openroad -no_init -exit -threads 1 flow/timing.tcl > "$work/timing/$name.log" 2>&1 \
        || fail "the $name session stopped, see $work/timing/$name.log"
done

# The kit's DRC on one thread. Its runner exits 1 when it finds errors, so the figure script reads the report
# and checks the status against it.
drc_status=0
python3 "$drc_runner" --path="$results/6_final.gds" --topcell=correlator --mp=1 --density_thr=1 --no_density \
    --run_dir="$work/drc" > "$work/drc/run.log" 2>&1 || drc_status=$?

python3 scripts/flow_figures.py "$work" --drc-status "$drc_status"
