"""phosc drift bench: mid-scale drift over 0 to 70 C after a two-point trim at 27 C.

Prints mid_drift_pct (stretch row drift): the worst change of the pH 7 count (1 ms gate) at 0 C
and at 70 C from the count at 27 C, at the codes that trim/ set at 27 C, as % of the target
span. At pH 7 the electrode's Nernst term is zero, so the gate voltage is the same at every
temperature and the drift is the macro's own.
"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import trim_bench as bench  # noqa: E402
from trim_bench import design, trim  # noqa: E402

TRIM_TEMP_C = 27
DRIFT_TEMPS_C = (0, 70)


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    if temp != TRIM_TEMP_C:
        print(f"drift bench: the trim is set at {TRIM_TEMP_C} C, the corner is at {temp:g} C", file=sys.stderr)
        sys.exit(1)
    s_n = bench.nernst_v_per_ph(TRIM_TEMP_C)
    vsg4, vsg7, vsg10 = (bench.V_G7 + s_n * (ph - 7) for ph in (4, 7, 10))

    # two-point trim at 27 C, as the trim bench
    o0, g0 = design.OFFSET_RESET_CODE, design.GAIN_RESET_CODE
    n1 = bench.counts(bench.measure("pass1", [vsg4, vsg10], [4e6, 12e6], o0, g0, vdd))
    o1, g1, o2 = trim.pass1_codes(*n1)
    n2 = bench.counts(bench.measure("pass2", [vsg4, vsg10], [5e6, 15e6], o2, g1, vdd))
    o, g = trim.final_codes(tuple(n1), tuple(n2))
    print(f"final_offset = {o}\nfinal_gain = {g}")

    # mid-scale at each temperature, trimmed codes held
    f_target = bench.target(7) / design.GATE_S
    mid = {}
    for t in (TRIM_TEMP_C,) + DRIFT_TEMPS_C:
        margin = 0.85 if t == TRIM_TEMP_C else 0.6
        f = bench.measure(f"mid_{t}c", [vsg7], [f_target], o, g, vdd,
                          settle_s=bench.SETTLE_S, margin=margin, temp_c=t)
        mid[t] = bench.counts(f)[0]
        print(f"mid_n_{t}c = {mid[t]}")

    worst = max(abs(mid[t] - mid[TRIM_TEMP_C]) for t in DRIFT_TEMPS_C)
    for t in DRIFT_TEMPS_C:
        print(f"mid_change_{t}c_pct = {(mid[t] - mid[TRIM_TEMP_C]) / design.SPAN_TARGET_COUNTS * 100:.4f}")
    print(f"mid_drift_pct = {worst / design.SPAN_TARGET_COUNTS * 100:.4f}")


if __name__ == "__main__":
    main()
