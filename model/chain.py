"""The signal chain, one method a stage:

    V_SG = V_G7 + S_N(T) * (pH - 7)          electrode, S_N = ln(10) k T / q
    I_S  = I_S(V_SG)                         sensing branch, simulated curve
    I_M  = I_S - I_P - o * I_U               offset DAC, linear law
    I_R  = G(g) * I_M,  G(g) = G_F + g * G_U gain array, linear law
    f    = K_R(I_R) * I_R                    ring, simulated curve
    N    = floor(f * T_gate)                 counter

The noise is a density referred to the electrode (V_SG through R_EL).
"""

import math

import numpy as np
from scipy.interpolate import CubicSpline

BOLTZMANN_J_PER_K = 1.380649e-23
CHARGE_C = 1.602176634e-19
ZERO_C_K = 273.15


class ModelRangeError(ValueError):
    """An input outside the simulated curves; the model does not extrapolate."""


def nernst_v_per_ph(temp_c):
    return math.log(10) * BOLTZMANN_J_PER_K * (temp_c + ZERO_C_K) / CHARGE_C


def power_law_integral(f_hz, density_sq, f_low_hz, f_high_hz):
    """Integral of a density squared over [f_low, f_high], piecewise power law between points."""
    f = np.asarray(f_hz, dtype=float)
    s = np.asarray(density_sq, dtype=float)
    if not (f[0] <= f_low_hz < f_high_hz <= f[-1]):
        raise ModelRangeError(f"noise band {f_low_hz:g} to {f_high_hz:g} Hz lies outside the "
                              f"simulated {f[0]:g} to {f[-1]:g} Hz")
    grid = np.unique(np.concatenate(([f_low_hz, f_high_hz], f[(f > f_low_hz) & (f < f_high_hz)])))
    values = np.exp(np.interp(np.log(grid), np.log(f), np.log(s)))
    total = 0.0
    for f0, f1, s0, s1 in zip(grid[:-1], grid[1:], values[:-1], values[1:]):
        slope = math.log(s1 / s0) / math.log(f1 / f0)
        if abs(slope + 1) < 1e-9:
            total += s0 * f0 * math.log(f1 / f0)
        else:
            total += s0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)
    return total


class Chain:
    def __init__(self, parameters):
        self.parameters = parameters
        p = parameters
        self._i_s = CubicSpline(p.sense_v_sg_v, p.sense_i_s_a)
        self._k_r = CubicSpline(p.ring_i_r_a, p.ring_k_r_hz_per_a)

    def gate_voltage_v(self, ph, temp_c=None):
        """Electrode at pH and temperature (the run's own by default); alpha = 1."""
        temp = self.parameters.temp_c if temp_c is None else temp_c
        return self.parameters.v_g7_v + nernst_v_per_ph(temp) * (np.asarray(ph, dtype=float) - 7)

    def sense_current_a(self, v_sg_v):
        v = np.asarray(v_sg_v, dtype=float)
        low, high = self.parameters.sense_v_sg_v[[0, -1]]
        if np.any(v < low - 1e-12) or np.any(v > high + 1e-12):
            raise ModelRangeError(f"V_SG {np.min(v):.4f} to {np.max(v):.4f} V lies outside the "
                                  f"sense curve's {low:.4f} to {high:.4f} V")
        return self._i_s(v)

    def offset_current_a(self, offset_code):
        return self.parameters.i_p_a + np.asarray(offset_code, dtype=float) * self.parameters.i_u_a

    def mirror_current_a(self, v_sg_v, offset_code):
        return self.sense_current_a(v_sg_v) - self.offset_current_a(offset_code)

    def gain(self, gain_code):
        return self.parameters.g_fixed + np.asarray(gain_code, dtype=float) * self.parameters.g_unit

    def ring_current_a(self, v_sg_v, offset_code, gain_code):
        return self.gain(gain_code) * self.mirror_current_a(v_sg_v, offset_code)

    def ring_frequency_hz(self, i_r_a):
        """K_R(I_R) * I_R; a ring without current stands still."""
        i = np.asarray(i_r_a, dtype=float)
        low, high = self.parameters.ring_i_r_a[[0, -1]]
        running = i > 0
        if np.any(running & ((i < low * (1 - 1e-9)) | (i > high * (1 + 1e-9)))):
            raise ModelRangeError(f"I_R {np.min(i[running]) * 1e6:.3f} to "
                                  f"{np.max(i[running]) * 1e6:.3f} uA lies outside the ring "
                                  f"curve's {low * 1e6:.3f} to {high * 1e6:.3f} uA")
        return np.where(running, self._k_r(np.clip(i, low, high)) * i, 0.0)

    def frequency_hz(self, v_sg_v, offset_code, gain_code):
        return self.ring_frequency_hz(self.ring_current_a(v_sg_v, offset_code, gain_code))

    def count(self, f_hz):
        return np.floor(np.asarray(f_hz, dtype=float) * self.parameters.gate_s)

    def noise_density_v_per_rthz(self, v_sg_v):
        """Density against noise.f_hz at V_SG, linear between the simulated levels."""
        p = self.parameters
        v = float(np.clip(v_sg_v, p.noise_v_sg_v[0], p.noise_v_sg_v[-1]))
        return np.array([np.interp(v, p.noise_v_sg_v, column) for column in p.noise_v_n_v_per_rthz.T])

    def noise_rms_v(self, v_sg_v, f_low_hz, f_high_hz):
        density = self.noise_density_v_per_rthz(v_sg_v)
        return math.sqrt(power_law_integral(self.parameters.noise_f_hz, density ** 2,
                                            f_low_hz, f_high_hz))
