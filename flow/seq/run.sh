#!/usr/bin/env bash
# seq through the stock OpenROAD flow on sky130hd, loaded by phase_gen and the bias bank
set -euo pipefail

fail() {
    echo "seq_flow: $*" >&2
    exit 1
}

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)

for name in SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST FLOW_HOME PDK_ROOT; do
    [[ -n "${!name:-}" ]] || fail "$name is not set"
done
for tool in ngspice yosys openroad make python3; do
    command -v "$tool" >/dev/null || fail "$tool is not installed"
done
[[ -f "$SIGNOFF_HEADER" && -f "$SIGNOFF_NETLIST" ]] || fail "the header or the netlist is missing"

mkdir -p "$SIGNOFF_DIR"
work=$(cd "$SIGNOFF_DIR" && pwd)/seq_flow
rm -rf "$work"
mkdir -p "$work/loads" "$work/flow"

# Yosys's abc hangs under a long TMPDIR when TERM is unset or dumb, so the
# folder is made in the system's default temporary folder, whatever TMPDIR says.
TMPDIR=$(env -u TMPDIR mktemp -d -t seq.XXXXXX)
export TMPDIR
trap 'rm -rf "$TMPDIR"' EXIT

# input capacitance of phase_gen and of the bank's switches
cp "$here/loads.spice" "$work/loads/"
ln -s "$(realpath "$SIGNOFF_HEADER")" "$work/loads/header.spice"
ln -s "$(realpath "$SIGNOFF_NETLIST")" "$work/loads/netlist.spice"
(cd "$work/loads" && ngspice -b loads.spice) > "$work/loads/ngspice.log" 2>&1 \
    || fail "the load simulation failed, see $work/loads/ngspice.log"

# The kit's models are only right under ngbehavior=hsa, which signoff's
# .spiceinit sets (SPICE_USERINIT_DIR).
grep -q "Compatibility modes selected: hs a" "$work/loads/ngspice.log" \
    || fail "ngspice ran without ngbehavior=hsa, see $work/loads/ngspice.log"

: > "$work/loads.sdc"
pins=(trk sel1 sel2 sel3 sel4 on1 on2 on3 on4 first1 first2 first3 first4)
ports=(trk "sel[0]" "sel[1]" "sel[2]" "sel[3]" "on[0]" "on[1]" "on[2]" "on[3]"
       "first[0]" "first[1]" "first[2]" "first[3]")
for index in "${!pins[@]}"; do
    pin=${pins[$index]}
    load=$(sed -n "s/^load_${pin}_ff = \([-+0-9.eE]*\)$/\1/p" "$work/loads/ngspice.log")
    awk -v x="$load" 'BEGIN { exit !(x + 0 > 0 && x + 0 < 1000) }' \
        || fail "no plausible load for $pin in $work/loads/ngspice.log"
    echo "load_${pin}_ff = $load"
    awk -v x="$load" -v port="${ports[$index]}" \
        'BEGIN { printf "set_load %.6f [get_ports {%s}]\n", x / 1000, port }' >> "$work/loads.sdc"
done
export SEQ_LOADS_SDC=$work/loads.sdc

# stock flow, synthesis to the final report
# Two threads, because signoff runs benches side by side.
flow=(make -C "$work/flow" -f "$FLOW_HOME/Makefile"
      DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work/flow" NUM_CORES=2)
"${flow[@]}" finish > "$work/flow.log" 2>&1 \
    || fail "the flow failed, see $work/flow.log"

# routing violations and slack on the final database
reports=$work/flow/reports/sky130hd/seq/base
logs=$work/flow/logs/sky130hd/seq/base
"${flow[@]}" run RUN_SCRIPT="$here/report.tcl" RUN_LOG_NAME_STEM=seq_report \
    > "$work/report.log" 2>&1 || fail "the report step failed, see $work/report.log"

python3 - "$reports/5_route_drc.rpt" "$logs/5_2_route.json" "$logs/seq_report.log" <<'PYTHON'
import json
import re
import sys

drc_report, route_metrics, slack_log = sys.argv[1:]

with open(drc_report) as file:
    listed = sum(1 for line in file if line.startswith("violation type:"))
with open(route_metrics) as file:
    counted = json.load(file)["detailedroute__route__drc_errors"]
if listed != counted:
    sys.exit(f"seq_flow: {drc_report} lists {listed} violations, the metrics count {counted}")
print(f"violations = {counted}")

slack = {}
with open(slack_log) as file:
    for line in file:
        found = re.match(r"^slack (setup|hold) (slow|fast) (-?[0-9.]+(?:e-?[0-9]+)?)$", line.strip())
        if found:
            slack[found[1], found[2]] = float(found[3])
for corner in ("slow", "fast"):
    for check in ("setup", "hold"):
        if (check, corner) not in slack:
            sys.exit(f"seq_flow: no {check} slack at {corner} in {slack_log}")
        print(f"{check}_slack_{corner}_ns = {slack[check, corner]:.4f}")
    print(f"slack_{corner}_ns = {min(slack['setup', corner], slack['hold', corner]):.4f}")
PYTHON
