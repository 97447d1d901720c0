#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD

export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export SAR_RTL=$root/rtl/calibration_sar.sv
export SAR_SDC=$root/flow/constraint.sdc
work=$root/build/flow
threads=1

fail() { echo "sar_flow: $*" >&2; exit 1; }

# TOOLS AND KIT
for tool in make openroad yosys klayout python3; do
    command -v "$tool" > /dev/null || fail "missing tool: $tool"
done
test -f "$FLOW_HOME/Makefile" || fail "missing ORFS: $FLOW_HOME/Makefile"
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
for corner in ss_100C_1v60 ff_n40C_1v95; do
    test -f "$lib_dir/sky130_fd_sc_hd__$corner.lib" || fail "missing Liberty: $corner"
done

rm -rf "$work"
mkdir -p "$work"
cd "$work"

# The stock DRC deck asks for four threads.
drc_deck=$work/sky130hd.lydrc
sed 's/^threads(4)$/threads(1)/' "$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc" > "$drc_deck"
grep -q '^threads(1)$' "$drc_deck" || fail "could not set the DRC deck to one thread"

# FLOW
# Run from the work folder, so that files the tools drop in their own folder stay under build/.
orfs=(make -f "$FLOW_HOME/Makefile"
      DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=$threads
      OPENROAD_EXE="$(command -v openroad)" YOSYS_EXE="$(command -v yosys)"
      KLAYOUT_CMD="$(command -v klayout)" KLAYOUT_DRC_FILE="$drc_deck")
if ! "${orfs[@]}" finish drc > flow.log 2>&1; then
    grep -i -m 20 'error' flow.log >&2 || tail -20 flow.log >&2
    fail "the ORFS flow failed (build/flow/flow.log)"
fi

# SIGN-OFF TIMING, ONE CORNER A SESSION
results=$work/results/sky130hd/calibration_sar/base
test -f "$results/6_final.odb" || fail "missing 6_final.odb"
test -f "$results/6_final.spef" || fail "missing 6_final.spef"
for corner in slow fast; do
    case $corner in
        slow) lib=$lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
        fast) lib=$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
    esac
    SAR_LIB=$lib SAR_ODB=$results/6_final.odb SAR_SPEF=$results/6_final.spef \
        openroad -no_init -no_splash -threads $threads -exit "$root/flow/sta.tcl" \
        > "sta_$corner.log" 2>&1 || { tail -20 "sta_$corner.log" >&2; fail "OpenSTA failed at $corner"; }
done

python3 "$root/flow/figures.py" "$work"
