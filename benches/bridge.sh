#!/bin/bash
# bridge: runs benches/bridge.sp by hand (phosc_counter by d_cosim on Icarus
# through XSPICE bridges, R7). Run from the project root. Builds the counter
# into build/rtl/phosc_counter.vvp, copies the deck into build/bridge/ with
# $ROOT replaced by the project root, runs `ngspice -b` there and prints the
# deck's case lines and figures (double_counts, missed_counts, err_max_counts,
# done_errors, ovf_errors). Exits non-zero if iverilog or ngspice fails or a
# figure is missing.
set -u

root=$(pwd)
out=build/bridge
mkdir -p build/rtl "$out" || exit 1

for f in rtl/phosc_counter.sv benches/bridge.sp; do
  [ -f "$f" ] || { echo "bridge: missing $f" >&2; exit 1; }
done
command -v iverilog >/dev/null || { echo "bridge: iverilog not found" >&2; exit 1; }
command -v ngspice >/dev/null || { echo "bridge: ngspice not found" >&2; exit 1; }

# The counter alone, for d_cosim: built to a temporary name and renamed, so
# a reader sees the old or the new .vvp, never half of one; then the stamp
# that benches/bridge.sp includes (a missing stamp stops ngspice, where a
# missing .vvp hangs it). A failed build removes the stamp.
tmp=$(mktemp build/rtl/phosc_counter.vvp.XXXXXX) || exit 1
if ! iverilog -g2012 -o "$tmp" rtl/phosc_counter.sv; then
  rm -f "$tmp" build/rtl/phosc_counter_built.sp
  echo "bridge: iverilog failed on the counter" >&2
  exit 1
fi
mv -f "$tmp" build/rtl/phosc_counter.vvp || exit 1
echo "* build/rtl/phosc_counter.vvp compiled from rtl/phosc_counter.sv by benches/bridge.sh" \
  > build/rtl/phosc_counter_built.sp || exit 1

sed "s|\$ROOT|$root|g" benches/bridge.sp > "$out/bridge.sp" || exit 1

(cd "$out" && ngspice -b bridge.sp > bridge.log 2>&1)
rc=$?
grep -E '^(case|windows) ' "$out/bridge.log"
grep -E '^[a-z_]+ += ' "$out/bridge.log"
if [ $rc -ne 0 ]; then
  tail -n 20 "$out/bridge.log"
  echo "bridge: ngspice exited with $rc" >&2
  exit 1
fi
for name in double_counts missed_counts err_max_counts done_errors ovf_errors; do
  grep -qE "^$name += [-+0-9.eE]+$" "$out/bridge.log" ||
    { echo "bridge: figure $name missing in $out/bridge.log" >&2; exit 1; }
done
if grep -qiE '^(error|.*meas.*fail)' "$out/bridge.log"; then
  grep -iE '^(error|.*meas.*fail)' "$out/bridge.log" >&2
  echo "bridge: ngspice reported an error" >&2
  exit 1
fi
