#!/bin/sh
# Sequencer through the kit's OpenROAD flow, its figures and its routed netlist as SPICE
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-${SIGNOFF_DIR:-}}
if [ -z "$out" ]; then
  echo "usage: sh flow/run.sh OUTPUT_FOLDER (or with SIGNOFF_DIR set)" >&2
  exit 2
fi
mkdir -p "$out"
out=$(cd "$out" && pwd)
work=$out/orfs
rm -rf "$work"

kit=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell
design=$work/results/ihp-sg13g2/lna_sequencer/base
reports=$work/reports/ihp-sg13g2/lna_sequencer/base

fail() {
  echo "flow: $*" >&2
  exit 1
}

# stock flow
start=$(date +%s)
if ! make --no-print-directory -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" finish > "$out/flow.log" 2>&1; then
  tail -n 40 "$out/flow.log" >&2
  fail "the OpenROAD flow failed, see $out/flow.log"
fi
echo "flow_time_s = $(( $(date +%s) - start ))"

for file in 6_final.odb 6_final.v 6_final.spef; do
  [ -s "$design/$file" ] || fail "$design/$file is missing"
done

# routing violations, by the router's metrics and by its report
# The router leaves its report empty when it ends clean, so only a missing
# report counts as a failure here.
[ -f "$reports/5_route_drc.rpt" ] || fail "$reports/5_route_drc.rpt is missing"
python3 - "$work/logs/ihp-sg13g2/lna_sequencer/base/5_2_route.json" "$reports/5_route_drc.rpt" <<'PYTHON' || fail "no routing metrics"
import json, sys
metrics = json.load(open(sys.argv[1]))
listed = sum(line.startswith("violation type") for line in open(sys.argv[2]))
print(f"route_violations = {max(metrics['detailedroute__route__drc_errors'], listed)}")
print(f"antenna_violations = {metrics['detailedroute__antenna__violating__nets']}")
PYTHON

# timing at both corners, CLK loads, cells
RESULTS_DIR=$design REPORTS_DIR=$reports PLATFORM_DIR=$FLOW_HOME/platforms/ihp-sg13g2 \
SEQUENCER_SDC=$root/flow/lna_sequencer.sdc \
  openroad -no_init -no_splash -exit -threads 1 "$root/flow/report.tcl" > "$out/report.log" 2>&1 \
  || { cat "$out/report.log" >&2; fail "timing report failed"; }
grep -E '^(setup|hold)_slack|^clk_loads|^cells|^filler_cells' "$out/report.log"

# routed netlist as SPICE, with each net's wiring lumped to ground
yosys -q -l "$out/yosys.log" -p "read_liberty -lib $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib; \
  read_verilog $design/6_final.v; hierarchy -top lna_sequencer; write_json $out/lna_sequencer_routed.json" \
  || fail "yosys could not read $design/6_final.v"
python3 "$root/scripts/netlist_to_spice.py" --top lna_sequencer \
  --ports clk,rst_n,en,count,on,bypass,ready \
  --liberty "$kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib" --spef "$design/6_final.spef" \
  "$out/lna_sequencer_routed.json" "$kit/spice/sg13g2_stdcell.spice" "$out/lna_sequencer_routed.spice"

# Only fillers may be missing from the SPICE netlist. The flow's Verilog also
# drops decaps and any other cell without signal pins, and their devices count.
cells=$(sed -n 's/^cells = //p' "$out/report.log")
instances=$(grep -c '^X' "$out/lna_sequencer_routed.spice" || true)
[ "$cells" = "$instances" ] \
  || fail "the SPICE netlist holds $instances cells where the routed design has $cells besides fillers"
