#!/bin/bash
# logic: RTL bench of phosc_counter (benches/tb_phosc_counter.sv) on Icarus.
# Measures COUNT, OVF and DONE against the counter's contract over FOUT
# period, GATE phase, saturation and windows without FOUT edges.
# Prints the bench's `failures = N` line (the row reads failures).
# Run from the project root. Builds the bench into build/logic/ (the counter
# alone, for d_cosim, is `make rtl`'s). Exits non-zero if iverilog or vvp
# fails or the line is missing.
set -u

out=build/logic
mkdir -p "$out" || exit 1

for f in rtl/phosc_counter.sv benches/tb_phosc_counter.sv; do
  [ -f "$f" ] || { echo "logic: missing $f" >&2; exit 1; }
done
command -v iverilog >/dev/null || { echo "logic: iverilog not found" >&2; exit 1; }
command -v vvp >/dev/null || { echo "logic: vvp not found" >&2; exit 1; }

iverilog -g2012 -o "$out/tb_phosc_counter.vvp" \
  rtl/phosc_counter.sv benches/tb_phosc_counter.sv ||
  { echo "logic: iverilog failed on the bench" >&2; exit 1; }

vvp -n "$out/tb_phosc_counter.vvp" > "$out/tb_phosc_counter.log"
rc=$?
if [ $rc -ne 0 ]; then
  cat "$out/tb_phosc_counter.log"
  echo "logic: vvp exited with $rc" >&2
  exit 1
fi

line=$(grep -E '^failures = [0-9]+$' "$out/tb_phosc_counter.log" | tail -n 1)
checks=$(grep -E '^checks = [0-9]+$' "$out/tb_phosc_counter.log" | tail -n 1)
grep -E '^FAIL ' "$out/tb_phosc_counter.log"
if [ -z "$line" ] || [ -z "$checks" ]; then
  echo "logic: no failures or checks line in $out/tb_phosc_counter.log" >&2
  exit 1
fi
if [ "${checks#checks = }" -eq 0 ]; then
  echo "logic: the bench made no check" >&2
  exit 1
fi
echo "$checks"
echo "$line"
