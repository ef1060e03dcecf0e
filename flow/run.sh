#!/bin/bash
# flow: phosc_digital through the stock ORFS flow (sky130hd), then its routed violations and its
# worst slack at the slow and fast corners. Rows: route_violations, slack_slow, slack_fast.
set -u -o pipefail

fail() {
  echo "flow: $1" >&2
  exit "${2:-1}"
}

root=$(pwd)
[ -f "$root/flow/config.mk" ] || fail "run from the project's root: no flow/config.mk here"
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the ORFS Makefile"
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib" ] ||
  fail "PDK_ROOT does not hold sky130A's sky130_fd_sc_hd libraries"
for tool in make yosys openroad klayout python3; do
  command -v "$tool" >/dev/null || fail "$tool not found"
done

out=${SIGNOFF_DIR:-build/flow}
mkdir -p "$out" || fail "cannot make $out"
out=$(cd "$out" && pwd) || exit 1

# every run starts from an empty work folder: ORFS's make would reuse old steps
work=$out/work
rm -rf "$work"

# the stock DRC deck asks for four threads; the run-time copy takes one
drc_deck=$out/sky130hd.lydrc
sed 's/^threads(4)$/threads(1)/' "$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc" > "$drc_deck" ||
  fail "cannot copy the DRC deck"
grep -q '^threads(1)$' "$drc_deck" || fail "the DRC deck has no 'threads(4)' line to set to one thread"

orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work"
      NUM_CORES=2 KLAYOUT_DRC_FILE="$drc_deck")

step() {
  local name=$1
  shift
  if ! (cd "$out" && "${orfs[@]}" "$@") > "$out/$name.log" 2>&1; then
    tail -n 30 "$out/$name.log" >&2
    fail "make $1 failed (log: $out/$name.log)"
  fi
}

step finish finish
step drc drc
step slack run RUN_SCRIPT="$root/flow/slack.tcl" RUN_LOG_NAME_STEM=7_slack

design=sky130hd/phosc_digital/base
python3 - "$work/logs/$design" "$work/reports/$design" <<'EOF'
import json
import math
import re
import sys
import xml.etree.ElementTree as ElementTree

logs, reports = sys.argv[1], sys.argv[2]


def fail(message, status=1):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(status)


def metric(path, key):
    try:
        with open(path) as f:
            metrics = json.load(f)
    except (OSError, ValueError) as error:
        fail(f"cannot read {path}: {error}")
    value = metrics.get(key)
    if not isinstance(value, int) or value < 0:
        fail(f"{path}: {key} is {value!r}, not a count", 2)
    return value


route = metric(f"{logs}/5_2_route.json", "detailedroute__route__drc_errors")
antenna = metric(f"{logs}/5_2_route.json", "detailedroute__antenna__violating__nets")

drc_path = f"{reports}/6_drc.lyrdb"
try:
    items = ElementTree.parse(drc_path).getroot().find("items")
except (OSError, ElementTree.ParseError) as error:
    fail(f"cannot read {drc_path}: {error}")
if items is None:
    fail(f"{drc_path} has no items section", 2)
drc = len(items.findall("item"))

slack = {}
check_setup = None
slack_path = f"{logs}/7_slack.log"
try:
    lines = open(slack_path).read().splitlines()
except OSError as error:
    fail(f"cannot read {slack_path}: {error}")
for number, line in enumerate(lines, 1):
    if line.startswith("slack "):
        found = re.fullmatch(r"slack (slow|fast) (setup|hold) (-?\d+\.\d+)", line)
        if not found:
            fail(f"{slack_path} line {number}: '{line}' is not 'slack CORNER CHECK NS'", 2)
        value = float(found.group(3))
        if not math.isfinite(value) or abs(value) > 1e3:
            fail(f"{slack_path} line {number}: no constrained {found.group(2)} path at {found.group(1)}")
        slack[found.group(1), found.group(2)] = value
    elif line.startswith("check_setup "):
        found = re.fullmatch(r"check_setup (\d+)", line)
        if not found:
            fail(f"{slack_path} line {number}: '{line}' is not 'check_setup N'", 2)
        check_setup = int(found.group(1))
if check_setup is None:
    fail(f"{slack_path} has no check_setup line")
if check_setup:
    fail(f"check_setup found {check_setup} lines of unconstrained or unclocked logic "
         f"({reports}/7_check_setup.rpt)")
for corner in ("slow", "fast"):
    for check in ("setup", "hold"):
        if (corner, check) not in slack:
            fail(f"{slack_path} has no {check} slack at {corner}")

print(f"detailed_route_violations = {route}")
print(f"antenna_violations = {antenna}")
print(f"drc_violations = {drc}")
print(f"route_violations = {route + antenna + drc}")
for corner in ("slow", "fast"):
    for check in ("setup", "hold"):
        print(f"slack_{corner}_{check}_ns = {slack[corner, check]:.3f}")
    print(f"slack_{corner}_ns = {min(slack[corner, 'setup'], slack[corner, 'hold']):.3f}")
EOF
