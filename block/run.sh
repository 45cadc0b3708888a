#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh   OpenROAD flow of the routed block
# ----------------------------------------------------------------------------

# Usage: block/run.sh FOLDER, from the project's root. Writes the netlist,
# the router's abstracts, the platform copy and the flow's results into
# FOLDER, then 6_final.odb and 6_final.gds once the routed block passes
# python -m yomdel.routed. The cells' LEF come from lef/, or from
# YOMDEL_LEF_DIR when it is set.

set -euo pipefail

: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
: "${1:?usage: block/run.sh FOLDER}"

root=$(pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)
python=${PYTHON:-$root/.venv/bin/python}
lef_dir=${YOMDEL_LEF_DIR:-$root/lef}
results=$work/results/ihp-sg13g2/yomdel_block/base
start=$(date +%s)

export YOMDEL_ROOT=$root
export YOMDEL_BLOCK=$work
export NUM_CORES=${NUM_CORES:-$(nproc)}

orfs() {
    make --no-print-directory -C "$work" -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/block/config.mk" WORK_HOME="$work" "$@"
}

rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects" "$work/cells" "$work/platform"
rm -f "$work/6_final.odb" "$work/6_final.gds" "$work/6_final.def"

# ----------------------------------------------------------------------------
# Netlist, cells and platform copy
# ----------------------------------------------------------------------------

"$python" -m yomdel.block --lef-dir "$lef_dir" -o "$work/yomdel_block.v" --settings "$work/block.mk" \
    --abstracts "$work/cells"
read -r -a cells <<< "$(sed -n 's/^export YOMDEL_CELLS *= *//p' "$work/block.mk")"

for cell in "${cells[@]}"; do
    cp "$root/build/gds/$cell.gds" "$work/cells/"
done
cp "$root/build/lib/yomdel_tt.lib" "$root/build/lib/yomdel_ss.lib" "$work/cells/"

cp -r "$FLOW_HOME/platforms/ihp-sg13g2" "$work/platform"
cp "$root"/block/platform/*.tcl "$work/platform/"
cat "$root/block/platform/yomdel.mk" >> "$work/platform/config.mk"

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

# Netlist to floorplan
orfs synth
orfs do-floorplan

# Placement, without repair_design
orfs do-3_1_place_gp_skip_io do-3_2_place_iop do-3_3_place_gp
cp "$results/3_3_place_gp.odb" "$results/3_4_place_resized.odb"
orfs do-3_5_place_dp do-3_place do-3_place.sdc

# No clock tree
cp "$results/3_place.odb" "$results/4_cts.odb"
cp "$results/3_place.sdc" "$results/4_cts.sdc"

# Routing, fill cells and GDS
orfs do-5_1_grt do-5_2_route do-5_3_fillcell do-5_route do-5_route.sdc
orfs do-finish
orfs do-gds

# ----------------------------------------------------------------------------
# Checks and results
# ----------------------------------------------------------------------------

"$python" -m yomdel.routed "$results/6_final.def" --netlist "$work/yomdel_block.v" --lef-dir "$lef_dir" \
    --report "$work/routed.txt"

# The ODB is the make target, so it comes last
for name in 6_final.def 6_final.gds 6_final.odb; do
    cp "$results/$name" "$work/$name.partial"
    mv "$work/$name.partial" "$work/$name"
done

wall=$(( $(date +%s) - start ))
times > "$work/times.txt"
cpu=$(tail -n 1 "$work/times.txt" | awk '{
    total = 0
    for (i = 1; i <= 2; i++) {
        split($i, part, "m"); sub("s", "", part[2]); total += part[1] * 60 + part[2]
    }
    printf "%.1f", total
}')
echo "block: ${wall} s wall, ${cpu} core-seconds"
