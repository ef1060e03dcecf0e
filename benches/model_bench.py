"""phosc model bench: the model's parameters from block simulations, and its transfer against the
transistors' (rows model_agreement and dynamic_range).

The transfer is compared at three code sets (R28): the reset codes, the codes of the model's own
two-point trim, and offset 0 with gain 63; agree_pct is the worst of the three. With --blocks
(bench model_blocks, no row) it runs the block simulations alone, without the macro's transfer
and so without agree_pct; `make model` runs it on the mismatch samples and at 0 and 70 C. Either
way it writes model_parameters.json and model_figures.json in $SIGNOFF_DIR, and
model_transfer.json with the transfers. The decks, their logs and tables stay there too.
"""
import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))
import model  # noqa: E402
import trim  # noqa: E402
from trim import design  # noqa: E402

V_G7_V = 1.1
HALF_SPAN_V = 0.205
R_EL_OHM = 1e6
IBIAS_A = 2e-6
TRANSFER_POINTS = 9
PERIODS = 10
SETTLE_S = 1.5e-6
# the sense curve reaches past the span on each side, for 0 C and mismatch
SENSE_SWEEP_V = 0.25
SENSE_STEP_V = 0.005
# the ring's curve, in the core's input current at gain 42: 0.8 to 20 uA (I_R 0.5 to 12.4 uA at
# tt) covers I_R at every offset and gain code over the span; the first level's run is sized for
# a frequency per ampere well under any corner's
RING_LEVELS = 13
RING_I_LOW_A = 0.8e-6
RING_I_HIGH_A = 20e-6
RING_F_GUESS_HZ_PER_A = 0.5e12
RING_SKIP_EDGES = 3
NOISE_POINTS_V = (-HALF_SPAN_V, 0.0, HALF_SPAN_V)
NOISE_F_LOW_HZ = 1.0
# ngspice's decade sweep from 1 Hz at 20 points a decade ends at 446.7 Hz when asked for 500 Hz,
# so the analysis runs to 1 kHz and the model integrates over the gate's band, 1 Hz to 1/(2 T)
NOISE_SWEEP_HIGH_HZ = 1000.0
# IBIAS's sensitivity run: IBIAS and V_SG each stepped by these amounts at V_G7
IBIAS_STEP_FRACTION = 0.01
V_SG_STEP_V = 1e-3
NOISE_POINTS_PER_DECADE = 20
# the diode's sweep, pulled current from, to, step: I_diode 0.5 to 22 uA with code 64 on
DIODE_PULL_A = (4.5e-6, 26e-6, 0.25e-6)
# transfer holds: settling plus 11 edges at 0.7 of the model's frequency
HOLD_MARGIN = 0.7

ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|interrupted due to error|Timestep too small|failed!")


class BenchError(RuntimeError):
    pass


def code_lines(prefix, value, width, vdd):
    """Sources for a static code bus, MSB first."""
    return [f"v{prefix}{b} {prefix}{b} 0 {vdd if (value >> b) & 1 else 0}"
            for b in reversed(range(width))]


def alter_code_lines(prefix, value, width, vdd):
    return [f"alter v{prefix}{b} dc = {vdd if (value >> b) & 1 else 0}"
            for b in reversed(range(width))]


def header_lines(title):
    return [title,
            f".include {os.environ['SIGNOFF_HEADER']}",
            f".include {os.environ['SIGNOFF_NETLIST']}"]


def run_deck(tag, lines):
    """Run one deck in $SIGNOFF_DIR; its stdout, or BenchError naming the log."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    path = folder / f"{tag}.sp"
    path.write_text("\n".join(lines) + "\n")
    start = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    run = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / f"{tag}.log").write_text(log)
    bad = [line for line in log.splitlines() if ERROR.search(line)]
    if run.returncode != 0 or bad:
        detail = "; ".join(bad[:3]) or f"ngspice exit status {run.returncode}"
        raise BenchError(f"{tag}: {detail} (see {folder / (tag + '.log')})")
    print(f"{tag}: {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - start:.1f} s of ngspice",
          file=sys.stderr)
    return run.stdout


def tagged(stdout, tag, count, tag_name):
    """Lines 'TAG k v1 v2 ...' as a list of float tuples indexed by k, all of 0..count-1."""
    rows = {}
    pattern = re.compile(rf"^{tag} (\d+)((?: \S+)+)$")
    for line in stdout.splitlines():
        m = pattern.match(line.strip())
        if m:
            rows[int(m[1])] = tuple(float(x) for x in m[2].split())
    missing = [k for k in range(count) if k not in rows]
    if missing:
        raise BenchError(f"{tag_name}: no '{tag}' line for point(s) {missing[:5]}")
    values = [rows[k] for k in range(count)]
    if not all(math.isfinite(x) for row in values for x in row):
        raise BenchError(f"{tag_name}: a '{tag}' line holds a value that is not a number")
    return values


def fall_level_lines():
    """S1..S3's level where the gain, noise and IBIAS decks hold them: the noise bench's own lines
    (its per-corner drops from VDD and the behavioural source that picks one), read from
    benches/noise.sp, so that the model's noise is the noise row's circuit."""
    deck = (ROOT / "benches/noise.sp").read_text().splitlines()
    lines = [line for line in deck if line.startswith(".param drop_") or line.startswith("bfall ")]
    if len(lines) != 2:
        raise BenchError("benches/noise.sp: expected one '.param drop_' line and one 'bfall' line")
    return lines + ["vs1 s1 sfall 0", "vs2 s2 sfall 0", "vs3 s3 sfall 0"]


def front_deck(vdd, sense_v, offset_codes, pull_a):
    """The drawn core fed by bias and offset_dac as in the macro: V_SG swept at reset codes, the
    offset codes at V_G7, then the core's diode alone (sense off) against a pulled current."""
    lines = header_lines("phosc model bench: sense and offset currents on the drawn core")
    lines += [f"vdd vdd 0 {vdd}", f"ib vdd ibias {IBIAS_A}",
              "xbias vdd 0 ibias nref bias",
              "xoffset vdd 0 nref doff o6 o5 o4 o3 o2 o1 o0 offset_dac",
              "* ammeter: the offset current into D",
              "voff doff d 0",
              "* bench sink on D for the diode's curve, 0 until then",
              "ipull d 0 0",
              f"vg vsg 0 {V_G7_V}",
              "xcore vdd 0 vsg d g5 g4 g3 g2 g1 g0 a phosc_core"]
    lines += code_lines("o", design.OFFSET_RESET_CODE, 7, vdd)
    lines += code_lines("g", design.GAIN_RESET_CODE, 6, vdd)
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=10",
              f"dc vg {sense_v[0]:.6f} {sense_v[-1] + SENSE_STEP_V / 2:.6f} {SENSE_STEP_V}",
              "wrdata front_sense.dat v(d) i(voff)",
              f"alter vg dc = {V_G7_V}"]
    for k, code in enumerate(offset_codes):
        lines += alter_code_lines("o", code, 7, vdd)
        lines += ["op", "let vd = v(d)", "let ioff = i(voff)", f"echo \"offset {k} {code} $&vd $&ioff\""]
    lines += alter_code_lines("o", design.OFFSET_RESET_CODE, 7, vdd)
    # sense off: the diode takes the pulled current less the offset current
    lines += ["alter vg dc = 0",
              f"dc ipull {pull_a[0]:.6e} {pull_a[1] + pull_a[2] / 2:.6e} {pull_a[2]:.6e}",
              "wrdata front_diode.dat v(d) i(voff)",
              ".endc", ".end"]
    return lines


def gain_deck(vdd, gain_codes):
    """Schematics of the front end, S1..S3 held where the running macro holds them during a
    stage's fall (as the noise bench): the gain array's ratio I_R/I_M at each gain code, V_G7,
    offset 64."""
    lines = header_lines("phosc model bench: gain ratios of gain_dac into starve_mirror")
    lines += [f"vdd vdd 0 {vdd}", f"ib vdd ibias {IBIAS_A}",
              "xbias vdd 0 ibias nref bias",
              f"vg vsg 0 {V_G7_V}",
              "xsense vsg ds 0 sense",
              "vsense d ds 0",
              "xoffset vdd 0 nref doff o6 o5 o4 o3 o2 o1 o0 offset_dac",
              "voff doff d 0",
              "xgain vdd 0 d out g5 g4 g3 g2 g1 g0 gain_dac",
              "vin out in 0",
              "xmirror vdd 0 in s1 s2 s3 vcas vkeep starve_mirror"]
    lines += fall_level_lines()
    lines += code_lines("o", design.OFFSET_RESET_CODE, 7, vdd)
    lines += code_lines("g", design.GAIN_RESET_CODE, 6, vdd)
    lines += [".control", "set num_threads=1", "option numdgt=10"]
    for k, code in enumerate(gain_codes):
        lines += alter_code_lines("g", code, 6, vdd)
        lines += ["op", "let im = i(vsense) - i(voff)", "let ir = i(vin)", "let is = i(vsense)",
                  f"echo \"gain {k} {code} $&im $&ir $&is\""]
    lines += [".endc", ".end"]
    return lines


UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9}


def node_capacitance_f(netlist, cell, node):
    """Sum of the capacitors on one node of a subcircuit in the sign-off's netlist, in F."""
    inside = False
    total = 0.0
    found = False
    for number, line in enumerate(Path(netlist).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            found = found or inside
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside and words[0][0] in "Cc" and node.lower() in (w.lower() for w in words[1:3]):
            if len(words) < 4:
                raise BenchError(f"{netlist}:{number}: a capacitor with no value")
            value = words[3]
            try:
                total += float(value[:-1]) * UNITS[value[-1].lower()] if value[-1].lower() in UNITS \
                    else float(value)
            except ValueError:
                raise BenchError(f"{netlist}:{number}: capacitor value {value!r} not read")
    if not found:
        raise BenchError(f"{netlist}: no .subckt {cell}")
    return total


def route_load_f():
    """The macro's wiring on the ring node beyond the core's own A and the buffer's own IN: the
    strip from the core's A to the buffer (the net labelled RING, no pin since R43), read from the
    macro's extraction."""
    netlist = os.environ["SIGNOFF_NETLIST"]
    extra = (node_capacitance_f(netlist, "phosc_analog", "RING")
             - node_capacitance_f(netlist, "phosc_core", "A")
             - node_capacitance_f(netlist, "buffer_coupling", "IN"))
    if not 0 <= extra < 100e-15:
        raise BenchError(f"route load on the ring node {extra * 1e15:.1f} fF, outside 0 to 100 fF")
    return extra


def ring_deck(vdd, levels_a, skip_edges, periods):
    """The drawn core with its sense off and a bench sink pulling I_D from D (the starving mirror
    makes its own VCAS and VKEEP), A loaded by the buffer and by the macro's route to it: one
    transient a level, each from its own operating point."""
    lines = header_lines("phosc model bench: ring frequency of the drawn core against its current")
    lines += [f"vdd vdd 0 {vdd}",
              "vg vsg 0 0",
              f"ipull d 0 {levels_a[0]:.6e}",
              "xcore vdd 0 vsg d g5 g4 g3 g2 g1 g0 a phosc_core",
              "xbuffer vdd 0 a fout buffer",
              "cfout fout 0 20f",
              f"croute a 0 {route_load_f():.4e}",
              f".include {ROOT / 'spice/buffer.spice'}",
              ".ic v(a)={2*vdd/3}",
              ".option trtol=1", ".option klu"]
    lines += code_lines("g", design.GAIN_RESET_CODE, 6, vdd)
    # levels from the top down, each run long enough for its edges at 0.8 of the frequency per
    # ampere that the level above read (f/I_D rises as the current falls)
    lines += [".control", "set num_threads=1", "option numdgt=10", "save v(a)",
              f"let vth = {vdd / 2}", f"let hz_per_a = {RING_F_GUESS_HZ_PER_A}"]
    for k, level in sorted(enumerate(levels_a), key=lambda item: -item[1]):
        lines += [f"alter ipull dc = {level:.6e}",
                  f"let stop = 0.5e-6 + {skip_edges + periods + 2} / (0.8 * hz_per_a * {level:.6e})",
                  "tran 1n $&stop",
                  "let ta = -1", "let tb = -1",
                  f"meas tran ta when v(a)=vth rise={skip_edges + 1}",
                  f"meas tran tb when v(a)=vth rise={skip_edges + 1 + periods}",
                  f"let hz_per_a = {periods} / (tb - ta) / {level:.6e}",
                  f"echo \"ring {k} {level:.6e} $&ta $&tb $&stop\""]
    lines += [".endc", ".end"]
    return lines


def noise_deck(vdd, points_v):
    """.noise of S1's current referred to the electrode, as the noise bench takes it (schematics,
    S1..S3 held, reset codes), at each electrode level; no KLU, which ngspice's .noise refuses."""
    lines = header_lines("phosc model bench: input-referred noise density")
    lines += [f"vdd vdd 0 {vdd}", f"ib vdd ibias {IBIAS_A}",
              f"vel vel 0 dc {points_v[0]:.6f} ac 1",
              f"rel vel vsg {R_EL_OHM:g}",
              "xbias vdd 0 ibias nref bias",
              "xsense vsg d 0 sense",
              "xoffset vdd 0 nref d o6 o5 o4 o3 o2 o1 o0 offset_dac",
              "xgain vdd 0 d in g5 g4 g3 g2 g1 g0 gain_dac",
              "xmirror vdd 0 in s1 s2 s3 vcas vkeep starve_mirror"]
    lines += fall_level_lines()
    lines += ["* S1's current as a voltage, 1 V per A, noiseless",
              "hout nout 0 vs1 1"]
    lines += code_lines("o", design.OFFSET_RESET_CODE, 7, vdd)
    lines += code_lines("g", design.GAIN_RESET_CODE, 6, vdd)
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=10"]
    for k, v in enumerate(points_v):
        lines += [f"alter vel dc = {v:.6f}",
                  f"noise v(nout) vel dec {NOISE_POINTS_PER_DECADE} {NOISE_F_LOW_HZ:g} "
                  f"{NOISE_SWEEP_HIGH_HZ:g} 1",
                  f"setplot noise{2 * k + 1}",
                  f"wrdata noise_{k}.dat inoise_spectrum",
                  f"setplot noise{2 * k + 2}",
                  "let total = inoise_total",
                  f"echo \"noise {k} {v:.6f} $&total\""]
    lines += [".endc", ".end"]
    return lines


def ibias_deck(vdd, v_sg):
    """IBIAS's sensitivity on the noise deck's circuit at V_G7: S1's current with IBIAS and with
    V_SG each stepped, so that an IBIAS error or noise current refers to the electrode."""
    lines = header_lines("phosc model bench: sensitivity of S1's current to IBIAS and to V_SG")
    lines += [f"vdd vdd 0 {vdd}", f"ib vdd ibias {IBIAS_A}",
              f"vel vel 0 dc {v_sg:.6f}",
              f"rel vel vsg {R_EL_OHM:g}",
              "xbias vdd 0 ibias nref bias",
              "xsense vsg d 0 sense",
              "xoffset vdd 0 nref d o6 o5 o4 o3 o2 o1 o0 offset_dac",
              "xgain vdd 0 d in g5 g4 g3 g2 g1 g0 gain_dac",
              "xmirror vdd 0 in s1 s2 s3 vcas vkeep starve_mirror"]
    lines += fall_level_lines()
    lines += code_lines("o", design.OFFSET_RESET_CODE, 7, vdd)
    lines += code_lines("g", design.GAIN_RESET_CODE, 6, vdd)
    lines += [".control", "set num_threads=1", "option numdgt=10",
              "op", "let is1 = i(vs1)", "echo \"ibias 0 $&is1\"",
              f"alter ib dc = {IBIAS_A * (1 + IBIAS_STEP_FRACTION):.6e}",
              "op", "let is1 = i(vs1)", "echo \"ibias 1 $&is1\"",
              f"alter ib dc = {IBIAS_A:.6e}",
              f"alter vel dc = {v_sg + V_SG_STEP_V:.6f}",
              "op", "let is1 = i(vs1)", "echo \"ibias 2 $&is1\"",
              ".endc", ".end"]
    return lines


def transfer_deck(vdd, v_points, holds, offset_code, gain_code):
    """The whole macro at one code pair, the electrode stepped over the span as in the transfer
    bench; f from RING over 10 periods from 1.5 us into each point."""
    times = [0.0]
    for hold in holds:
        times.append(times[-1] + hold)
    pwl = [f"0 {v_points[0]:.6f}"]
    for k in range(1, len(v_points)):
        pwl.append(f"{times[k]:.9e} {v_points[k - 1]:.6f} {times[k] + 10e-9:.9e} {v_points[k]:.6f}")
    pwl.append(f"{times[-1]:.9e} {v_points[-1]:.6f}")
    lines = header_lines(f"phosc model bench: transfer of the whole macro at offset {offset_code}, "
                         f"gain {gain_code}")
    lines += [f"vdd vdd 0 {vdd}", f"ib vdd ibias {IBIAS_A}",
              "vel vel 0 PWL(" + " ".join(pwl) + ")", f"rel vel vsg {R_EL_OHM:g}"]
    lines += code_lines("o", offset_code, 7, vdd)
    lines += code_lines("g", gain_code, 6, vdd)
    lines += [".ic v(xdut.ring)={2*vdd/3}", ".option trtol=1", ".option klu",
              "xdut vdd 0 vsg ibias o6 o5 o4 o3 o2 o1 o0 g5 g4 g3 g2 g1 g0 fout phosc_analog",
              "cfout fout 0 20f",
              ".control", "set num_threads=1", "option numdgt=10", "save v(xdut.ring)",
              f"tran 1n {times[-1]:.9e}", f"let vth = {vdd / 2}"]
    for k in range(len(v_points)):
        start = times[k] + SETTLE_S
        lines += ["let ta = -1", "let tb = -1",
                  f"meas tran ta when v(xdut.ring)=vth rise=1 td={start:.9e}",
                  f"meas tran tb when v(xdut.ring)=vth rise={PERIODS + 1} td={start:.9e}",
                  f"echo \"transfer {k} $&ta $&tb {start:.9e} {times[k + 1]:.9e}\""]
    lines += [".endc", ".end"]
    return lines


def read_table(name, columns):
    path = Path(os.environ["SIGNOFF_DIR"]) / name
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as err:
        raise BenchError(f"{name}: cannot read the simulation's table: {err}") from None
    if data.shape[1] != columns or data.shape[0] < 4 or not np.all(np.isfinite(data)):
        raise BenchError(f"{name}: expected at least 4 rows of {columns} numbers, found {data.shape}")
    return data


def block_parameters(vdd, temp_c, seed):
    """Run the block simulations and fit the model's parameters."""
    sense_points = int(round(2 * SENSE_SWEEP_V / SENSE_STEP_V)) + 1
    sense_v = V_G7_V - SENSE_SWEEP_V + SENSE_STEP_V * np.arange(sense_points)
    offset_codes = list(range(design.OFFSET_CODE_MAX + 1))
    gain_codes = list(range(design.GAIN_CODE_MAX + 1))

    # sense and offset DAC on the drawn core
    out = run_deck("front", front_deck(vdd, sense_v, offset_codes, DIODE_PULL_A))
    offset_rows = tagged(out, "offset", len(offset_codes), "front")
    i_off_a = np.array([row[2] for row in offset_rows])
    sense = read_table("front_sense.dat", 3)
    diode = read_table("front_diode.dat", 3)
    if len(sense) != sense_points or not np.allclose(sense[:, 0], sense_v):
        raise BenchError(f"front_sense.dat: {len(sense)} points, not the sweep's {sense_points}")
    i_s_a = model.fit.sense_curve(sense[:, 1], sense[:, 2], diode[:, 1], diode[:, 0] - diode[:, 2])
    i_p_a, i_u_a = model.fit.offset_law(offset_codes, i_off_a)

    # gain ratios on the schematics
    out = run_deck("gain", gain_deck(vdd, gain_codes))
    gain_rows = tagged(out, "gain", len(gain_codes), "gain")
    ratios = np.array([row[2] / row[1] for row in gain_rows])
    i_s_schematic_a = gain_rows[design.GAIN_RESET_CODE][3]
    g_fixed, g_unit = model.fit.gain_law(gain_codes, ratios)

    # ring of the drawn core
    levels = np.geomspace(RING_I_LOW_A, RING_I_HIGH_A, RING_LEVELS)
    out = run_deck("ring", ring_deck(vdd, levels, RING_SKIP_EDGES, PERIODS))
    ring_rows = tagged(out, "ring", len(levels), "ring")
    for k, (_, ta, tb, stop) in enumerate(ring_rows):
        if not 0 < ta < tb <= stop:
            raise BenchError(f"ring: level {k}: edges at {ta:.3e} and {tb:.3e} s in a run of {stop:.3e} s")
    f_hz = np.array([PERIODS / (tb - ta) for _, ta, tb, _ in ring_rows])
    gain_reset = g_fixed + design.GAIN_RESET_CODE * g_unit
    i_r_a, k_r = model.fit.ring_curve(levels, f_hz, gain_reset)

    # noise on the schematics
    noise_v = [V_G7_V + v for v in NOISE_POINTS_V]
    run_deck("noise", noise_deck(vdd, noise_v))
    spectra = [read_table(f"noise_{k}.dat", 2) for k in range(len(noise_v))]
    f_noise = spectra[0][:, 0]
    if any(len(s) != len(f_noise) or not np.allclose(s[:, 0], f_noise) for s in spectra):
        raise BenchError("noise: the spectra do not share one frequency grid")

    return model.Parameters(
        corner=os.environ["SIGNOFF_CORNER"], temp_c=temp_c, vdd_v=vdd, seed=seed,
        v_g7_v=V_G7_V, r_el_ohm=R_EL_OHM, gate_s=design.GATE_S,
        sense_v_sg_v=sense_v, sense_i_s_a=i_s_a,
        i_p_a=i_p_a, i_u_a=i_u_a, offset_codes=np.array(offset_codes, dtype=float),
        offset_i_off_a=i_off_a,
        g_fixed=g_fixed, g_unit=g_unit, gain_codes=np.array(gain_codes, dtype=float),
        gain_ratio=ratios,
        ring_i_r_a=i_r_a, ring_k_r_hz_per_a=k_r,
        noise_v_sg_v=np.array(noise_v), noise_f_hz=f_noise,
        noise_v_n_v_per_rthz=np.array([s[:, 1] for s in spectra])), i_s_schematic_a


def transistors_transfer(vdd, v_points, f_guess_hz, name, offset_code, gain_code):
    holds = [SETTLE_S + (PERIODS + 1) / (HOLD_MARGIN * f) for f in f_guess_hz]
    tag = f"transfer_{name}"
    out = run_deck(tag, transfer_deck(vdd, v_points, holds, offset_code, gain_code))
    rows = tagged(out, "transfer", len(v_points), tag)
    for k, (ta, tb, start, end) in enumerate(rows):
        if not start <= ta < tb <= end:
            raise BenchError(f"{tag}: point {k}: edges at {ta:.4e} and {tb:.4e} s, outside "
                             f"its window {start:.4e} to {end:.4e} s")
    return np.array([PERIODS / (tb - ta) for ta, tb, _, _ in rows])


def ibias_sensitivity(vdd):
    """(input-referred V per A of IBIAS, S1's relative change per 1 % of IBIAS) at V_G7."""
    out = run_deck("ibias", ibias_deck(vdd, V_G7_V))
    (i0,), (i1,), (i2,) = tagged(out, "ibias", 3, "ibias")
    di_per_a = (i1 - i0) / (IBIAS_A * IBIAS_STEP_FRACTION)
    di_per_v = (i2 - i0) / V_SG_STEP_V
    if not di_per_v != 0:
        raise BenchError("ibias: S1's current does not move with V_SG")
    return di_per_a / di_per_v


def main():
    parser = argparse.ArgumentParser(prog="model_bench.py")
    parser.add_argument("--blocks", action="store_true",
                        help="block simulations only, without the transistors' transfer")
    args = parser.parse_args()
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    seed = int(os.environ["SIGNOFF_SEED"]) if os.environ.get("SIGNOFF_SEED") else None
    folder = Path(os.environ["SIGNOFF_DIR"])

    parameters, i_s_schematic_a = block_parameters(vdd, temp_c, seed)
    model.parameters.save(parameters, folder / "model_parameters.json",
                          "benches/model_bench.py under signoff sim (bench model or model_blocks)")
    chain = model.Chain(parameters)
    p = parameters
    step_error, deviation = model.fit.offset_errors_lsb(p.offset_codes, p.offset_i_off_a, p.i_p_a, p.i_u_a)
    gain_line = p.g_fixed + p.gain_codes * p.g_unit
    gain_reset = float(chain.gain(design.GAIN_RESET_CODE))
    band = model.figures.noise_band_hz(p.gate_s)
    noise_uv = model.figures.noise_rms_v(chain) * 1e6
    figures = {
        "i_p_ua": p.i_p_a * 1e6, "i_u_na": p.i_u_a * 1e9,
        "dac_step_error_lsb": step_error, "dac_law_error_lsb": deviation,
        "g_reset": gain_reset,
        "g_fixed_units": p.g_fixed / p.g_unit,
        "g_law_error_pct": float(np.max(np.abs(p.gain_ratio - gain_line)) / gain_reset * 100),
        "i_s_low_ua": float(chain.sense_current_a(V_G7_V - HALF_SPAN_V)) * 1e6,
        "i_s_high_ua": float(chain.sense_current_a(V_G7_V + HALF_SPAN_V)) * 1e6,
        "i_s_mid_ua": float(chain.sense_current_a(V_G7_V)) * 1e6,
        "i_s_schematic_mid_ua": i_s_schematic_a * 1e6,
        "k_r_low_mhz_per_ua": float(p.ring_k_r_hz_per_a[0]) * 1e-12,
        "k_r_high_mhz_per_ua": float(p.ring_k_r_hz_per_a[-1]) * 1e-12,
        "noise_band_low_hz": band[0], "noise_band_high_hz": band[1],
        "noise_uv": noise_uv,
    }

    v_points = model.figures.span_points_v(V_G7_V, TRANSFER_POINTS)
    sets = model.figures.agreement_codes(chain, temp_c)
    f_model = {name: chain.frequency_hz(v_points, *codes) for name, codes in sets.items()}
    for k, f in enumerate(f_model["reset"]):
        figures[f"f_model_mhz_pt{k}"] = f * 1e-6
    figures["nl_model_pct"] = model.figures.nonlinearity_pct(f_model["reset"])

    trimmed = model.figures.two_point_trim(chain, temp_c)
    dr = model.figures.dynamic_range(chain, trimmed.offset, trimmed.gain)
    figures.update({"trim_offset": trimmed.offset, "trim_gain": trimmed.gain,
                    "trim_err_after_pct": trimmed.err_after_pct,
                    "slope_counts_per_mv": dr.slope_counts_per_v * 1e-3,
                    "quantisation_uv": dr.quantisation_v * 1e6,
                    "dr_db": dr.db})
    if not args.blocks:
        # IBIAS: an error or noise current in it, referred to the electrode (R27)
        v_per_a = ibias_sensitivity(vdd)
        figures.update({"ibias_nv_per_pa": v_per_a * 1e-3,
                        "ibias_uv_per_pct": v_per_a * IBIAS_A * 0.01 * 1e6,
                        "ibias_counts_per_pct": v_per_a * IBIAS_A * 0.01 * dr.slope_counts_per_v})
        f_transistors = {}
        transfer = {"generated_by": "benches/model_bench.py under signoff sim (bench model)",
                    "v_sg_v": v_points.tolist(), "sets": {}}
        for name, (offset, gain) in sets.items():
            f_transistors[name] = transistors_transfer(vdd, v_points, f_model[name], name, offset, gain)
            transfer["sets"][name] = {"offset": offset, "gain": gain,
                                      "f_model_hz": f_model[name].tolist(),
                                      "f_transistors_hz": f_transistors[name].tolist()}
        for k, f in enumerate(f_transistors["reset"]):
            figures[f"f_transistors_mhz_pt{k}"] = f * 1e-6
        figures["nl_transistors_pct"] = model.figures.nonlinearity_pct(f_transistors["reset"])
        worst, each = model.figures.worst_agreement_pct(f_model, f_transistors)
        for name, (offset, gain) in sets.items():
            figures[f"agree_{name}_pct"] = each[name]
            figures[f"agree_{name}_offset"] = offset
            figures[f"agree_{name}_gain"] = gain
        figures["agree_pct"] = worst
        (folder / "model_transfer.json").write_text(json.dumps(transfer, indent=1) + "\n")
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"figure {name} is not a number")
    figures = {name: float(value) for name, value in figures.items()}
    (folder / "model_figures.json").write_text(json.dumps(figures, indent=1) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model.ModelRangeError, model.fit.FitError, model.ParameterError,
            trim.TrimError) as err:
        print(f"model bench: {err}", file=sys.stderr)
        sys.exit(1)
