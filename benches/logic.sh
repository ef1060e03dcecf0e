#!/bin/bash
# logic: the self-checking bench of phosc_digital (benches/tb_phosc_digital.sv) and its reset
# test (benches/tb_phosc_digital_reset.sv) on Icarus. Rows: logic_failures reads failures,
# reset_unknowns reads unknown_after_reset.
set -u

out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out" || exit 1

rtl=(rtl/phosc_counter.sv rtl/phosc_trim.sv rtl/phosc_digital.sv)
for f in "${rtl[@]}" benches/tb_phosc_digital.sv benches/tb_phosc_digital_reset.sv; do
  [ -f "$f" ] || { echo "logic: missing $f" >&2; exit 1; }
done
command -v iverilog >/dev/null || { echo "logic: iverilog not found" >&2; exit 1; }
command -v vvp >/dev/null || { echo "logic: vvp not found" >&2; exit 1; }

# build and run one bench; its log is $out/NAME.log
run() {
  local name=$1
  rm -f "$out/$name.vvp" "$out/$name.log"
  if ! iverilog -g2012 -o "$out/$name.vvp" "${rtl[@]}" "benches/$name.sv" \
      > "$out/$name.build.log" 2>&1; then
    cat "$out/$name.build.log" >&2
    echo "logic: iverilog failed on benches/$name.sv" >&2
    exit 1
  fi
  vvp -n "$out/$name.vvp" > "$out/$name.log" 2>&1
  local rc=$?
  if [ $rc -ne 0 ]; then
    tail -n 20 "$out/$name.log" >&2
    echo "logic: vvp exited with $rc on benches/$name.sv" >&2
    exit 1
  fi
  grep -E '^FAIL ' "$out/$name.log"
}

# the last line NAME = N of a log, an unsigned integer
figure() {
  local log=$1 name=$2 line
  line=$(grep -n -E "^$name( |=|$)" "$log" | tail -n 1)
  if [ -z "$line" ]; then
    echo "logic: no '$name = N' line in $log" >&2
    exit 1
  fi
  if ! [[ ${line#*:} =~ ^$name\ =\ ([0-9]+)$ ]]; then
    echo "logic: $log line ${line%%:*}: '${line#*:}' is not '$name = N'" >&2
    exit 2
  fi
  echo "${BASH_REMATCH[1]}"
}

run tb_phosc_digital
checks=$(figure "$out/tb_phosc_digital.log" checks) || exit $?
failures=$(figure "$out/tb_phosc_digital.log" failures) || exit $?
[ "$checks" -gt 0 ] || { echo "logic: the bench made no check" >&2; exit 1; }

run tb_phosc_digital_reset
before=$(figure "$out/tb_phosc_digital_reset.log" unknown_before_reset) || exit $?
reset_checks=$(figure "$out/tb_phosc_digital_reset.log" reset_checks) || exit $?
unknown=$(figure "$out/tb_phosc_digital_reset.log" unknown_after_reset) || exit $?
[ "$reset_checks" -gt 0 ] || { echo "logic: the reset test made no check" >&2; exit 1; }
# the outputs start unknown in Icarus; none seen means the test cannot see one
[ "$before" -gt 0 ] || { echo "logic: the reset test saw no unknown bit before the reset" >&2; exit 1; }

echo "checks = $checks"
echo "failures = $failures"
echo "reset_checks = $reset_checks"
echo "unknown_after_reset = $unknown"
