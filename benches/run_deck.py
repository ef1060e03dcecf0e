"""Run one plain ngspice deck of this project at one corner, outside the sign-off.

    python3 benches/run_deck.py CORNER DECK

Used by `make typ`. The corner (process, supply, temperature, resistor and capacitor corner)
comes from signoff/phosc.limits.toml; the models are the kit's combined sky130 models, as the
sign-off composes them; the leaf cells come from build/xschem/ (`make netlist`). The run goes in
build/run/DECK-CORNER/. Prints what ngspice prints; exits 1 if ngspice fails or reports an error.
"""
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["bias", "sense", "offset_dac", "gain_dac", "starve_mirror", "ring", "buffer"]
RESCAP = {"": ("nom", "nom", "res_typical__cap_typical"),
          "high": ("high", "high", "res_high__cap_high"),
          "low": ("low", "low", "res_low__cap_low")}
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|Unable to open input file")


def header(corner):
    models = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined"
    proc = corner["process"]
    res, cap, rescap = RESCAP[corner.get("res", "")]
    lines = [f"* run at {corner['name']}: {proc}, {corner['vdd']} V, {corner['temp']} C"]
    lines += [f".param {p}=1" if p.endswith("factor") else f".param {p}=0"
              for p in ("MC_MM_SWITCH", "MC_PR_SWITCH", "corner_factor", "process_mc_factor", "mismatch_factor")]
    files = [f"continuous/parameters_fet_{proc}.spice", f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice"]
    files += [f"continuous/models_{m}.spice" for m in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{proc}.spice", f"corners/{proc}/specialized_cells.spice",
              f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    lines += [f".include {models / f}" for f in files]
    lines += [f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


def inline(path, seen=()):
    """The deck's lines with $ROOT replaced and the project's own .include files read in (as the
    sign-off reads a deck), so that $ROOT inside them is replaced too."""
    lines = []
    for line in path.read_text().replace("$ROOT", str(ROOT)).splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            name = Path(words[1].strip("'\""))
            for candidate in (path.parent / name, ROOT / name):
                if candidate.is_file() and ROOT in candidate.resolve().parents:
                    if candidate.resolve() not in seen:
                        lines += inline(candidate, (*seen, candidate.resolve()))
                    break
            else:
                lines.append(line)
        else:
            lines.append(line)
    return lines


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    name, deck = argv
    limits = tomllib.loads((ROOT / "signoff/phosc.limits.toml").read_text())
    corners = {c["name"]: c for c in limits["corner"]}
    if name not in corners:
        print(f"run_deck: no corner {name!r} (corners: {', '.join(corners)})", file=sys.stderr)
        return 2
    deck = Path(deck)
    lines = inline(deck)
    cells = []
    for cell in CELLS:
        path = ROOT / "build/xschem" / f"{cell}.spice"
        if not path.exists():
            print(f"run_deck: {path} is missing (make netlist)", file=sys.stderr)
            return 1
        cells.append(f".include {path}")
    run = ROOT / "build/run" / f"{deck.stem}-{name}"
    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
        f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    text = lines[0] + "\n" + header(corners[name]) + "\n".join(cells) + "\n" + "\n".join(lines[1:]) + "\n"
    (run / "run.sp").write_text(text)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(run))
    proc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, env=env, capture_output=True, text=True)
    (run / "run.log").write_text(proc.stdout + proc.stderr)
    bad = [l for l in (proc.stdout + proc.stderr).splitlines() if ERROR.search(l)]
    for line in proc.stdout.splitlines():
        if " = " in line and not line.startswith(("Warning", "Doing", "Note")):
            print(line)
    if proc.returncode != 0 or bad:
        print(f"run_deck: ngspice failed ({proc.returncode}); see {run / 'run.log'}", file=sys.stderr)
        for line in bad[:5]:
            print("  " + line, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
