"""Parameters from the block simulations' raw curves."""

import numpy as np
from scipy.interpolate import CubicSpline


class FitError(ValueError):
    """Raw curves the fits cannot use; the message says which and why."""


def line(codes, values):
    """Least-squares line values = intercept + code * slope: (intercept, slope)."""
    codes = np.asarray(codes, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(codes) < 2 or len(set(codes.tolist())) < 2:
        raise FitError("a line needs at least two distinct codes")
    slope, intercept = np.polyfit(codes, values, 1)
    return float(intercept), float(slope)


def offset_law(codes, i_off_a):
    """I_off(o) = I_P + o * I_U through the DAC's currents: (I_P, I_U)."""
    i_p_a, i_u_a = line(codes, i_off_a)
    if not i_u_a > 0:
        raise FitError(f"offset step I_U = {i_u_a:.3g} A: a higher code must source more current")
    return i_p_a, i_u_a


def offset_errors_lsb(codes, i_off_a, i_p_a, i_u_a):
    """Worst step error between neighbouring codes and worst deviation from the law, in I_U."""
    codes = np.asarray(codes, dtype=float)
    i_off_a = np.asarray(i_off_a, dtype=float)
    neighbours = np.diff(codes) == 1
    steps = np.diff(i_off_a)[neighbours]
    step_error = float(np.max(np.abs(steps / i_u_a - 1))) if steps.size else float("nan")
    deviation = float(np.max(np.abs((i_off_a - i_p_a - codes * i_u_a) / i_u_a)))
    return step_error, deviation


def gain_law(codes, ratios):
    """G(g) = G_F + g * G_U through the simulated ratios I_R/I_M: (G_F, G_U)."""
    g_fixed, g_unit = line(codes, ratios)
    if not g_unit > 0:
        raise FitError(f"gain step {g_unit:.3g}: a higher code must give more gain")
    return g_fixed, g_unit


def sense_curve(v_d_v, i_off_a, diode_v_d_v, diode_i_a):
    """I_S = I_diode(V_D) + I_off at each point of the sweep.

    The diode's curve I_diode(V_D) is taken on the same core with its sense off; the sweep's
    V_D must lie within it.
    """
    order = np.argsort(diode_v_d_v)
    x = np.asarray(diode_v_d_v, dtype=float)[order]
    y = np.asarray(diode_i_a, dtype=float)[order]
    if not np.all(np.diff(x) > 0):
        raise FitError("the diode's curve is not monotonic in V_D")
    v_d_v = np.asarray(v_d_v, dtype=float)
    if np.min(v_d_v) < x[0] or np.max(v_d_v) > x[-1]:
        raise FitError(f"V_D {np.min(v_d_v):.4f} to {np.max(v_d_v):.4f} V lies outside the "
                       f"diode's curve, {x[0]:.4f} to {x[-1]:.4f} V")
    i_s_a = CubicSpline(x, y)(v_d_v) + np.asarray(i_off_a, dtype=float)
    if not np.all(np.diff(i_s_a) > 0):
        raise FitError("the sense current does not rise with V_SG over the sweep")
    return i_s_a


def ring_curve(i_d_a, f_hz, gain_at_code):
    """K_R against I_R from f against the core's input current at one gain code."""
    i_r_a = np.asarray(i_d_a, dtype=float) * gain_at_code
    order = np.argsort(i_r_a)
    i_r_a = i_r_a[order]
    k_r = np.asarray(f_hz, dtype=float)[order] / i_r_a
    return i_r_a, k_r
