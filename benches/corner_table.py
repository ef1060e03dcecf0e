"""Table of the figures of the `signoff sim` runs of the corner rows (make corners).

Reads OUT/sim.log, OUT/sim.status and OUT/run/spec/values.csv of each run folder OUT given, as
`make corners` leaves them.
Exits 1, naming the reason, on a failed run, a row with no figure, a figure that is not a number
or a short count of mismatch samples; a row that signoff reports missed is named and also fails.
"""
import argparse
import csv
import math
import re
import sys
from pathlib import Path

ROW_LINE = re.compile(r"^row (\w+), ([a-z ]+?)(?: on the \w+)?: (.*)$")
FAILED_RUN = re.compile(r"^(\S+ [^:]+): (ngspice: .*|the command of bench .*)$")
SAMPLE = re.compile(r"\bsample[ _](\d+)\b")


def read_rows(log_text):
    """Row name -> signoff's word for it (met, missed, measured, not measured), in log order."""
    rows = {}
    for line in log_text.splitlines():
        m = ROW_LINE.match(line.strip())
        if m:
            rows[m[1]] = (m[2], m[3])
    return rows


def read_figures(csv_path):
    figures = []
    with open(csv_path, newline="") as f:
        for rec in csv.DictReader(f):
            figures.append((rec["row"], rec["where"], rec["value"], rec["unit"], rec["netlist"]))
    return figures


def sample_faults(figures, samples):
    """A short count of mismatch samples: no row holds figures of all of them."""
    by_row = {}
    for row, where, _, _, _ in figures:
        m = SAMPLE.search(where)
        if m:
            by_row.setdefault(row, set()).add(m[1])
    if any(len(s) == samples for s in by_row.values()):
        return []
    counts = ", ".join(f"{r} {len(s)}" for r, s in by_row.items()) or "none"
    return [f"mismatch samples: expected {samples} for a row, found {counts}"]


def faults(log_text, rows, figures, status):
    found = [f"run {m[1]} failed: {m[2]}" for m in map(FAILED_RUN.match, log_text.splitlines()) if m]
    for name, (word, detail) in rows.items():
        if word == "not measured" or "gave no value" in detail:
            found.append(f"row {name}: no figure from signoff ({detail})")
        elif word == "missed":
            found.append(f"row {name}: missed ({detail})")
    by_row = {}
    for row, where, value, _, _ in figures:
        by_row.setdefault(row, []).append(where)
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        if not math.isfinite(number):
            found.append(f"row {row} at {where}: figure {value!r} is not a number")
    for name, (word, _) in rows.items():
        if word != "not measured" and name not in by_row:
            found.append(f"row {name}: reported by signoff but absent from values.csv")
    if not rows:
        found.append("signoff reported no row")
    if status != 0 and not found:
        found.append(f"signoff exited {status} with every row met")
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("out", type=Path, nargs="+")
    parser.add_argument("--samples", type=int, default=0)
    args = parser.parse_args()

    print(f"{'row':<24} {'corner':<32} {'figure':>12}  unit")
    found = []
    all_figures = []
    for out in args.out:
        log_path = out / "sim.log"
        csv_path = out / "run" / "spec" / "values.csv"
        try:
            log_text = log_path.read_text()
            status = int((out / "sim.status").read_text().split()[0])
            figures = read_figures(csv_path)
        except (OSError, ValueError, IndexError, KeyError) as err:
            print(f"corner table: cannot read the run in {out}: {err}", file=sys.stderr)
            return 1
        for row, where, value, unit, netlist in figures:
            print(f"{row:<24} {where:<32} {value:>12}  {unit} ({netlist})")
        run_found = faults(log_text, read_rows(log_text), figures, status)
        found += [f"{reason} (see {log_path})" for reason in run_found]
        all_figures += figures
    if args.samples:
        found += sample_faults(all_figures, args.samples)
    for reason in found:
        print(f"corner table: {reason}", file=sys.stderr)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
