#!/usr/bin/env bash
# ==============================================================================
# run.sh    OpenROAD flow and KLayout DRC of orodic_ctrl
# ==============================================================================

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
cores=2
config=$root/flow/config.mk
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# Fresh work folder
# Stale results would let make skip a stage, so every run starts empty.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/drc"
mkdir -p "$work"

make -C "$work" -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$config" WORK_HOME="$work" FLOW_VARIANT=base \
    NUM_CORES="$cores" finish

# KLayout DRC
# The flow's GDS carries pins on datatype 16 alone, so they are copied to the
# drawing datatype 20 first. The deck runs from a copy limited to two threads,
# with its front-end checks turned on, because the stock deck leaves them off
# and the padding of conb_1 guards a front-end rule (npc.2).
gds=$work/results/sky130hd/orodic_ctrl/base/6_final.gds
mkdir -p "$work/drc"
klayout -zz -rd in_gds="$gds" -rd out_gds="$work/drc/6_final_pins.gds" \
    -r "$root/flow/pins.py"
sed -e "s/^threads(.*)/threads($cores)/" -e "s/^FEOL *= *false/FEOL    = true/" \
    "$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc" > "$work/drc/sky130hd.lydrc"
grep -q "^FEOL    = true" "$work/drc/sky130hd.lydrc" || {
    echo "run.sh: the DRC deck's front-end switch was not found" >&2
    exit 1
}
klayout -zz -rd in_gds="$work/drc/6_final_pins.gds" \
    -rd report_file="$work/drc/6_drc.lyrdb" \
    -r "$work/drc/sky130hd.lydrc" > "$work/drc/6_drc.log" 2>&1
