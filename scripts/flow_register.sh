#!/usr/bin/env bash
# ----------------------------------------------------------------------
# flow_register.sh   test register through the stock flow and gate runs
# ----------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:?usage: scripts/flow_register.sh WORK_HOME [VARIANT]}
variant=${2:-mural}
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow scripts}"
: "${PDK_ROOT:?PDK_ROOT must name the PDK}"

mkdir -p "$work"
work=$(cd "$work" && pwd)
design=mural_test_register
platform=sky130hd
results=$work/results/$platform/$design/$variant
logs=$work/logs/$platform/$design/$variant
reports=$work/reports/$platform/$design/$variant
out=$work/mural/$variant
models=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
flow=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" FLOW_VARIANT="$variant"
      NUM_CORES="${FLOW_CORES:-2}")

fail() {
    echo "flow_register: $1" >&2
    exit 1
}

# ----------------------------------------------------------------------
# Stock flow
# ----------------------------------------------------------------------

rm -rf "$results" "$logs" "$reports" "$work/objects/$platform/$design/$variant" "$out"
mkdir -p "$out"

start=$(date +%s)
if ! "${flow[@]}" > "$out/flow.log" 2>&1; then
    tail -n 30 "$out/flow.log" >&2
    fail "the flow stopped, see $out/flow.log"
fi
echo "flow_seconds = $(( $(date +%s) - start ))"

slow_lib=$("${flow[@]}" -s print-SLOW_LIB_FILES | sed -n 's/^SLOW_LIB_FILES: //p')
fast_lib=$("${flow[@]}" -s print-FAST_LIB_FILES | sed -n 's/^FAST_LIB_FILES: //p')
[ -f "$slow_lib" ] && [ -f "$fast_lib" ] || fail "no slow and fast Liberty from flow/config.mk"

# ----------------------------------------------------------------------
# Routed timing and SDF
# ----------------------------------------------------------------------

# The flow's own extraction is nominal, so each corner gets its own here
MURAL_RESULTS=$results MURAL_OUT=$out openroad -no_init -exit "$root/flow/extract_corners.tcl" > "$out/extract.log" 2>&1 \
    || fail "the extraction stopped, see $out/extract.log"
[ -s "$out/slow.spef" ] && [ -s "$out/fast.spef" ] || fail "no parasitics at the slow and fast corners"

MURAL_RESULTS=$results MURAL_OUT=$out MURAL_SDC=$root/flow/mural_test_register.sdc \
MURAL_SLOW_LIB=$slow_lib MURAL_FAST_LIB=$fast_lib \
    sta -no_init -exit "$root/flow/sta_routed.tcl" > "$out/sta.log" 2>&1 \
    || fail "OpenSTA stopped, see $out/sta.log"

MURAL_RESULTS=$results openroad -no_init -exit "$root/flow/routed_nets.tcl" > "$out/nets.log" 2>&1 \
    || fail "the net count stopped, see $out/nets.log"

# ----------------------------------------------------------------------
# Routed gate-level runs
# ----------------------------------------------------------------------

# The cell models are read as libraries, so that only the cells in the
# netlist are elaborated. One unused model (lpflow_bleeder) does not compile.
iverilog -g2012 -gspecify -ginterconnect -o "$out/gatesim.vvp" \
    "$root/tb/mural_register_gatesim_tb.sv" "$results/6_final.v" \
    -l "$models/primitives.v" -l "$models/sky130_fd_sc_hd.v" > "$out/gatesim_build.log" 2>&1 \
    || fail "the gate netlist does not compile, see $out/gatesim_build.log"

for corner in slow fast; do
    # OpenSTA writes the header's voltage and temperature as (min::max), which
    # Icarus rejects, so they get a typical value as the delays have.
    sed -E '/^ \((VOLTAGE|TEMPERATURE) /s/\(([A-Z]+) ([-0-9.]+)::([-0-9.]+)\)/(\1 \2:\2:\3)/' \
        "$out/$corner.sdf" > "$out/${corner}_icarus.sdf"
    vvp -n "$out/gatesim.vvp" +sdf="$out/${corner}_icarus.sdf" > "$out/gatesim_$corner.log" 2>&1 \
        || fail "the gate-level run at $corner stopped, see $out/gatesim_$corner.log"
    grep -E "^(GLITCH|MISS) " "$out/gatesim_$corner.log" | sed "s/^/$corner: /" | head -n 40 || true
done

# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

python3 "$root/tools/flow_report.py" \
    --drc-report "$reports/5_route_drc.rpt" \
    --route-metrics "$logs/5_2_route.json" \
    --route-log "$logs/5_2_route.log" \
    --antenna-report "$reports/drt_antennas.log" \
    --final-metrics "$logs/6_report.json" \
    --nets "$out/nets.log" \
    --sta "$out/sta.log" \
    --gatesim slow="$out/gatesim_slow.log" \
    --gatesim fast="$out/gatesim_fast.log"
