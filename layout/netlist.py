"""Wrap Magic's flat, merged extraction of a drawn cell as the subcircuit the decks use.

    python3 layout/netlist.py CELL FLAT_SPICE SCHEMATIC_SPICE OUT_SPICE

Ports in the schematic's order; inner net names made plain (a path's '/' and Magic's '#' to '_'); each
merged instance's M units also given to the kit's mult parameter, by which the kit divides its
mismatch terms (sqrt(l*w*mult)), so a merged group keeps the spread of the sum of its units.
Exits 2 naming the line on anything it cannot read, and writes nothing then.
"""
import re
import sys
from pathlib import Path

MULT = re.compile(r"\bM=(\d+)\b")


def fail(path, number, why):
    print(f"{path}:{number}: {why}", file=sys.stderr)
    sys.exit(2)


def ports_of(cell, schematic):
    subckt = re.compile(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", re.I)
    for line in Path(schematic).read_text().splitlines():
        m = subckt.match(line.strip())
        if m:
            return m[1].split()
    fail(schematic, 0, f"no .subckt {cell} line")


def plain(net, ports):
    # a placed cell's nets keep their path as the sign-off names it (xcore/X1 as xcore_X1), which
    # it gives a deck's probe v(xdut.xcore.x1)
    return net if net in ports else re.sub(r"[^A-Za-z0-9_]", "_", net)


def main(cell, flat, schematic, out):
    ports = ports_of(cell, schematic)
    body = []
    seen = set()
    for number, line in enumerate(Path(flat).read_text().splitlines(), 1):
        words = line.split()
        if not words or line.startswith("*"):
            continue
        kind = words[0][0].upper()
        if kind == "X":
            # X name nets... model params: nets are the words before the model name
            at = next((i for i, w in enumerate(words) if w.startswith("sky130_fd_pr__")), None)
            if at is None:
                fail(flat, number, "a device with no kit model")
            nets = [plain(n, ports) for n in words[1:at]]
            params = words[at + 1:]
            m = MULT.search(" ".join(params))
            if m:
                params = [p for p in params if not p.startswith("M=")] + [f"mult={m[1]}", f"m={m[1]}"]
            seen.update(nets)
            body.append(" ".join([words[0]] + nets + [words[at]] + params))
        elif kind == "C":
            # Magic marks a capacitor to a net it sees as floating (the substrate under a well)
            if len(words) == 5 and words[4] == "**FLOATING":
                words = words[:4]
            if len(words) != 4:
                fail(flat, number, "a capacitor line that is not 'C a b value'")
            nets = [plain(n, ports) for n in words[1:3]]
            if words[3] in ("0", "0f"):
                continue
            seen.update(nets)
            body.append(" ".join([words[0]] + nets + [words[3]]))
        elif line.startswith((".end", ".option", ".subckt", ".ends")):
            continue
        else:
            fail(flat, number, f"a line this script does not read: {line[:60]!r}")
    missing = [p for p in ports if p not in seen]
    if missing:
        fail(flat, 0, f"ports with no device or capacitor: {' '.join(missing)}")
    text = [f"* {cell}: Magic's flat extraction of build/layout/{cell}.gds, parallel devices",
            "* merged; written by layout/netlist.py (make layout)",
            f".subckt {cell} {' '.join(ports)}"] + body + [f".ends {cell}", ""]
    Path(out).write_text("\n".join(text))


if __name__ == "__main__":
    if len(sys.argv) != 5:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    main(*sys.argv[1:])
