"""Print the typ bench's pH, frequency and count as a table, from `signoff sim`'s output."""
import re
import sys

PH = range(4, 11)


def main(path):
    text = open(path).read()
    line = next((l for l in text.splitlines() if l.startswith("typ tt:")), None)
    if line is None:
        print(f"typ_table: {path} has no 'typ tt:' line (the run failed?)", file=sys.stderr)
        return 1
    figures = dict(re.findall(r"(\w+)=([-+0-9.eE]+)", line))
    missing = [f"{name}_ph{ph}" for ph in PH for name in ("count", "f_mhz") if f"{name}_ph{ph}" not in figures]
    if missing or "err_counts" not in figures:
        print(f"typ_table: {path} lacks {', '.join(missing) or 'err_counts'}", file=sys.stderr)
        return 1
    print(" pH   f (MHz)   count   f * 20 us")
    for ph in PH:
        f_mhz = float(figures[f"f_mhz_ph{ph}"])
        print(f"{ph:3d}  {f_mhz:8.3f}  {int(figures[f'count_ph{ph}']):6d}  {f_mhz * 20:10.2f}")
    print(f"worst |count - f * 20 us| = {float(figures['err_counts']):.3f} counts")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/typ.log"))
