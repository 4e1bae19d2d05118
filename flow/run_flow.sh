#!/usr/bin/env bash
# Place and route bucbal_logic with ORFS on sky130hd, then time it at the slow and fast corners
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

# A parent make (make check runs with -j3) would pass its job server down, and the stock Makefile's
# steps then race each other.
unset MAKEFLAGS MFLAGS MAKELEVEL

mkdir -p "$work"
work=$(cd "$work" && pwd)
cd "$work"
rm -rf logs objects reports results activity.* power_*.log *.vcd

# ORFS runs from the work folder, so nothing is written under FLOW_HOME.
orfs=(make --no-print-directory -f "$FLOW_HOME/Makefile"
      DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")

# Flow
if ! "${orfs[@]}" > flow.log 2>&1; then
  tail -n 30 flow.log >&2
  echo "error: the flow failed, see $work/flow.log" >&2
  exit 1
fi

# Final timing
if ! "${orfs[@]}" run RUN_SCRIPT="$root/flow/timing.tcl" RUN_LOG_NAME_STEM=7_timing > timing.log 2>&1; then
  tail -n 30 timing.log >&2
  echo "error: the final timing failed, see $work/timing.log" >&2
  exit 1
fi

# Power estimate
# The routed netlist runs the start-up calibration and full-scale pulses 1 ms apart in Icarus on the
# kit's functional cell models, and each window's switching is read back onto the routed design at
# typical.
results=$work/results/sky130hd/bucbal_logic/base
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd
if ! iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o activity.vvp -s activity_tb "$root/flow/activity_tb.sv" \
    "$results/6_final.v" "$cells/verilog/primitives.v" "$cells/verilog/sky130_fd_sc_hd.v" > activity.log 2>&1; then
  tail -n 30 activity.log >&2
  echo "error: the routed netlist did not compile in Icarus, see $work/activity.log" >&2
  exit 1
fi
for window in period calibration; do
  if ! vvp -n activity.vvp +window=$window +vcd=$window.vcd >> activity.log 2>&1; then
    tail -n 30 activity.log >&2
    echo "error: the $window activity run failed, see $work/activity.log" >&2
    exit 1
  fi
  if ! TYPICAL_LIB=$cells/lib/sky130_fd_sc_hd__tt_025C_1v80.lib BUCBAL_VCD=$work/$window.vcd \
      "${orfs[@]}" run RUN_SCRIPT="$root/flow/power.tcl" RUN_LOG_NAME_STEM=8_power_$window > power_$window.log 2>&1; then
    tail -n 30 power_$window.log >&2
    echo "error: the $window power report failed, see $work/power_$window.log" >&2
    exit 1
  fi
done

# Figures
python3 - "$work" <<'PY'
import json, re, sys
from pathlib import Path

work = Path(sys.argv[1])
logs = work / "logs/sky130hd/bucbal_logic/base"
drc = work / "reports/sky130hd/bucbal_logic/base/5_route_drc.rpt"
timing = (work / "timing.log").read_text()

def metric(step, key):
    path = logs / f"{step}.json"
    if not path.is_file():
        sys.exit(f"error: {path} is missing")
    data = json.loads(path.read_text())
    if key not in data:
        sys.exit(f"error: {key} is missing from {step}.json")
    return data[key]

def figure(name):
    found = re.findall(rf"^{name} = (-?[0-9.]+)$", timing, re.M)
    if len(found) != 1:
        sys.exit(f"error: {name} is missing from timing.log")
    return float(found[0])

if not drc.is_file():
    sys.exit(f"error: {drc} is missing")
violations = len(re.findall(r"^\s*violation type:", drc.read_text(), re.M))
if violations != metric("5_2_route", "detailedroute__route__drc_errors"):
    sys.exit(f"error: {drc.name} and 5_2_route.json disagree on the violation count")
finish = {key: metric("6_report", f"finish__design__{key}")
          for key in ("instance__area", "core__area", "instance__count",
                      "instance__count__class:tap_cell", "instance__count__class:sequential_cell")}
setup, hold = figure("setup_slack_ns"), figure("hold_slack_ns")

def logic_power(window):
    """Total power of a window's report, after checking that the run covered it and every pin."""
    activity = (work / "activity.log").read_text()
    if len(re.findall(rf"^window = {window} from ", activity, re.M)) != 1:
        sys.exit(f"error: the {window} activity run did not close its window")
    report = (work / f"power_{window}.log").read_text()
    counts = dict(re.findall(r"^(vcd|unannotated)\s+(\d+)$", report, re.M))
    if set(counts) != {"vcd", "unannotated"} or int(counts["vcd"]) == 0:
        sys.exit(f"error: power_{window}.log has no activity annotation summary")
    if int(counts["unannotated"]):
        sys.exit(f"error: {counts['unannotated']} pins have no activity in the {window} window")
    total = re.findall(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", report, re.M)
    if len(total) != 1:
        sys.exit(f"error: power_{window}.log has no single Total line")
    return [float(value) * 1e6 for value in total[0]]

taps = finish["instance__count__class:tap_cell"]
print(f"area: {finish['instance__area']:.0f} um2 of cells in a {finish['core__area']:.0f} um2 core")
print(f"cells: {finish['instance__count'] - taps} ({finish['instance__count__class:sequential_cell']} flops) and {taps} taps")
for line in re.findall(r"^corner .*$", timing, re.M):
    print(line)
print(f"route_violations = {violations}")
print(f"setup_slack_ns = {setup:.3f}")
print(f"hold_slack_ns = {hold:.3f}")
for window, name in (("period", "logic_power_estimate_uw"), ("calibration", "logic_calibration_power_estimate_uw")):
    internal, switching, leakage, total = logic_power(window)
    print(f"power estimate, {window} window at tt_025C_1v80: internal {internal:.3f} uW, switching {switching:.3f} uW, "
          f"leakage {leakage:.4f} uW")
    print(f"{name} = {total:.3f}")
PY
