"""phosc trim bench: the two-point trim of trim/ on the whole analog macro.

Prints err_after_pct (rows trim_error, trim_error_mismatch), err_before_pct and the codes of
each pass. Counts are floor(f * 1 ms), f from RING over 10 periods after each point settles.
"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))
import trim  # noqa: E402
from trim import design  # noqa: E402

V_G7 = 1.1
R_EL = "1meg"
K_B = 1.380649e-23
Q_E = 1.602176634e-19
# settling after a step: the settle bench (a 355 mV electrode step through R_EL) reads f within
# 0.2 % of its settled value 1 us after the step at ss_cold and within 0.01 % from 2 us; the
# final pass steps by 59 mV, a sixth of that, and runs at the trimmed frequencies
SETTLE_S = 1.5e-6
SETTLE_FINAL_S = 1.0e-6
PERIODS = 10


def nernst_v_per_ph(temp_c):
    return math.log(10) * K_B * (temp_c + 273.15) / Q_E


def code_bits(value, width):
    return [(value >> b) & 1 for b in reversed(range(width))]


def point_time(f_guess_hz, settle_s, margin):
    """Hold time of one point: settling plus 11 edges at margin times the guessed frequency."""
    return settle_s + (PERIODS + 1) / (margin * f_guess_hz)


def deck(v_points, holds, settle_s, offset, gain, vdd, temp_c=None):
    times = [0.0]
    for h in holds:
        times.append(times[-1] + h)
    pwl = [f"0 {v_points[0]:.6f}"]
    for k in range(1, len(v_points)):
        pwl.append(f"{times[k]:.9e} {v_points[k - 1]:.6f} {times[k] + 10e-9:.9e} {v_points[k]:.6f}")
    pwl.append(f"{times[-1]:.9e} {v_points[-1]:.6f}")
    lines = ["phosc trim bench transient",
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}"]
    # a later .temp overrides the header's
    if temp_c is not None:
        lines.append(f".temp {temp_c:g}")
    lines += ["vdd vdd 0 {vdd}", "ib vdd ibias 2u",
             "vel vel 0 PWL(" + " ".join(pwl) + ")", f"rel vel vsg {R_EL}"]
    obits = code_bits(offset, 7)
    gbits = code_bits(gain, 6)
    lines += [f"vo{6 - i} o{6 - i} 0 {'{vdd}' if b else 0}" for i, b in enumerate(obits)]
    lines += [f"vg{5 - i} g{5 - i} 0 {'{vdd}' if b else 0}" for i, b in enumerate(gbits)]
    # start-up kick: RING held at 2/3 of vdd for the operating point (.ic, no uic), as in the
    # transfer bench, so the ring leaves its metastable equilibrium at once
    lines.append(".ic v(xdut.ring)={2*vdd/3}")
    # the default trtol (7) with a 2 ns step put up to 2.3 % on a 10-period frequency
    lines.append(".option trtol=1")
    lines.append(".option klu")
    lines.append("xdut vdd 0 vsg ibias o6 o5 o4 o3 o2 o1 o0 g5 g4 g3 g2 g1 g0 fout phosc_analog")
    # route to the digital block and its clock buffer (estimate)
    lines.append("cfout fout 0 20f")
    lines += [".control", "set num_threads=1", "save v(xdut.ring)", f"tran 1n {times[-1]:.9e}",
              f"let vth = {vdd / 2}"]
    for k in range(len(v_points)):
        td = times[k] + settle_s
        lines += [f"meas tran ta{k} when v(xdut.ring)=vth rise=1 td={td:.9e}",
                  f"meas tran tb{k} when v(xdut.ring)=vth rise={PERIODS + 1} td={td:.9e}",
                  f"let f{k} = {PERIODS} / (tb{k} - ta{k})",
                  f"echo \"point {k} tb = $&tb{k} end = {times[k + 1]:.9e} f = $&f{k}\""]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


POINT = re.compile(r"^point (\d+) tb = (\S+) end = (\S+) f = (\S+)$")
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|interrupted due to error|Timestep too small|failed!")


def measure(tag, v_points, f_guess_hz, offset, gain, vdd, settle_s=SETTLE_S, margin=0.7, temp_c=None):
    holds = [point_time(f, settle_s, margin) for f in f_guess_hz]
    path = Path(os.environ["SIGNOFF_DIR"]) / f"{tag}.sp"
    path.write_text(deck(v_points, holds, settle_s, offset, gain, vdd, temp_c))
    run = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (path.parent / f"{tag}.log").write_text(log)
    bad = [l for l in log.splitlines() if ERROR.search(l)]
    f = {}
    for line in run.stdout.splitlines():
        m = POINT.match(line.strip())
        if m:
            k, tb, end, fk = int(m[1]), float(m[2]), float(m[3]), float(m[4])
            if tb > end:
                bad.append(f"point {k}: its 11th edge ({tb:.3e} s) falls past its end ({end:.3e} s)")
            f[k] = fk
    if run.returncode != 0 or bad or len(f) != len(v_points):
        print(f"trim bench: {tag} failed (ngspice {run.returncode}); see {path.parent / (tag + '.log')}",
              file=sys.stderr)
        for line in bad[:5]:
            print("  " + line, file=sys.stderr)
        sys.exit(1)
    return [f[k] for k in range(len(v_points))]


def counts(f_hz):
    return [math.floor(x * design.GATE_S) for x in f_hz]


def target(ph):
    return design.PH4_TARGET_COUNTS + (ph - 4) * design.SPAN_TARGET_COUNTS / 6


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    s_n = nernst_v_per_ph(temp)
    vsg = {ph: V_G7 + s_n * (ph - 7) for ph in range(4, 11)}

    # pass 1 at reset codes, held for a slower die than the target: the slow corner on the
    # extracted core read 3.5 MHz at pH 4 there
    o0, g0 = design.OFFSET_RESET_CODE, design.GAIN_RESET_CODE
    f1 = measure("pass1", [vsg[4], vsg[10]], [4e6, 12e6], o0, g0, vdd)
    n1 = counts(f1)
    o1, g1, o2 = trim.pass1_codes(*n1)
    print(f"pass1_offset = {o0}\npass1_gain = {g0}\npass1_n4 = {n1[0]}\npass1_n10 = {n1[1]}")

    # pass 2 at pass 1's gain and the moved offset
    f2 = measure("pass2", [vsg[4], vsg[10]], [5e6, 15e6], o2, g1, vdd)
    n2 = counts(f2)
    print(f"pass2_offset = {o2}\npass2_gain = {g1}\npass2_n4 = {n2[0]}\npass2_n10 = {n2[1]}")
    o, g = trim.final_codes(tuple(n1), tuple(n2))
    print(f"final_offset = {o}\nfinal_gain = {g}")

    # final: seven points at the final codes
    phs = list(range(4, 11))
    # at the final codes the frequencies lie within a few % of their targets
    ff = measure("final", [vsg[p] for p in phs], [target(p) / design.GATE_S for p in phs], o, g, vdd,
                 settle_s=SETTLE_FINAL_S, margin=0.85)
    nf = counts(ff)
    err_after = max(abs(n - target(p)) for n, p in zip(nf, phs)) / design.SPAN_TARGET_COUNTS * 100
    err_before = max(abs(n1[0] - target(4)), abs(n1[1] - target(10))) / design.SPAN_TARGET_COUNTS * 100
    for p, n in zip(phs, nf):
        print(f"final_n_ph{p} = {n}")
    print(f"err_after_pct = {err_after:.4f}")
    print(f"err_before_pct = {err_before:.4f}")


if __name__ == "__main__":
    main()
