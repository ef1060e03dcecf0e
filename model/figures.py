"""Figures of a transfer and of the chain: nonlinearity, agreement, two-point trim, dynamic range."""

import math
from typing import NamedTuple

import numpy as np

import trim
from trim import design

SPAN_V = 0.410
QUANTISATION_RMS_COUNTS = 1 / math.sqrt(12)
NOISE_FLOOR_HZ = 1.0
TRIM_PH = tuple(range(design.PH_LOW, design.PH_HIGH + 1))


def span_points_v(v_g7_v, points):
    """Electrode levels over the span, V_G7 -/+ 205 mV, ends included."""
    return v_g7_v + SPAN_V * (np.arange(points) / (points - 1) - 0.5)


def nonlinearity_pct(f_hz):
    """Largest deviation from the end-point line, in % of the span, signed as it lies
    (+: above the line)."""
    f = np.asarray(f_hz, dtype=float)
    span = f[-1] - f[0]
    if not span > 0:
        raise ValueError("the transfer does not rise over the span")
    deviation = f - (f[0] + span * np.arange(len(f)) / (len(f) - 1))
    worst = int(np.argmax(np.abs(deviation)))
    return float(deviation[worst] / span * 100)


def agreement_pct(f_model_hz, f_transistors_hz):
    """Worst |model - transistors| over the points, in % of the transistors' span."""
    model = np.asarray(f_model_hz, dtype=float)
    transistors = np.asarray(f_transistors_hz, dtype=float)
    if model.shape != transistors.shape or model.size < 2:
        raise ValueError("the model's and the transistors' transfers need the same points")
    span = transistors[-1] - transistors[0]
    if not span > 0:
        raise ValueError("the transistors' transfer does not rise over the span")
    return float(np.max(np.abs(model - transistors)) / span * 100)


def dynamic_range_db(noise_rms_v, slope_counts_per_v, span_v=SPAN_V):
    """Span over the rms input error: noise and the count's quantisation referred to the input."""
    quantisation_v = QUANTISATION_RMS_COUNTS / slope_counts_per_v
    return 20 * math.log10(span_v / math.hypot(noise_rms_v, quantisation_v))


def noise_band_hz(gate_s):
    """The band that a count of gate T sees: 1 Hz (the specification's floor) to 1/(2 T)."""
    if not 0 < gate_s < 1 / (2 * NOISE_FLOOR_HZ):
        raise ValueError(f"gate {gate_s:g} s leaves no band above {NOISE_FLOOR_HZ:g} Hz")
    return NOISE_FLOOR_HZ, 1 / (2 * gate_s)


def noise_rms_v(chain):
    """Largest rms input noise over the simulated levels, in the gate's band."""
    band = noise_band_hz(chain.parameters.gate_s)
    return max(chain.noise_rms_v(v, *band) for v in chain.parameters.noise_v_sg_v)


class DynamicRange(NamedTuple):
    db: float
    noise_v: float
    quantisation_v: float
    slope_counts_per_v: float
    band_hz: tuple


def dynamic_range(chain, offset_code, gain_code):
    """dr_db of the chain at the codes: the gate sets both the slope in counts and the band."""
    slope = least_slope_counts_per_v(chain, offset_code, gain_code)
    noise = noise_rms_v(chain)
    return DynamicRange(dynamic_range_db(noise, slope), noise, QUANTISATION_RMS_COUNTS / slope,
                        slope, noise_band_hz(chain.parameters.gate_s))


# the code sets at which the model is compared with the transistors (R28)
def agreement_codes(chain, temp_c=None):
    """Reset codes, the codes of the model's own two-point trim, and offset 0 with gain 63."""
    temp = chain.parameters.temp_c if temp_c is None else temp_c
    trimmed = two_point_trim(chain, temp)
    return {"reset": (design.OFFSET_RESET_CODE, design.GAIN_RESET_CODE),
            "trimmed": (trimmed.offset, trimmed.gain),
            "full": (design.OFFSET_CODE_MIN, design.GAIN_CODE_MAX)}


def worst_agreement_pct(f_model_by_set, f_transistors_by_set):
    """(worst agreement_pct over the sets, each set's figure)."""
    if set(f_model_by_set) != set(f_transistors_by_set) or not f_model_by_set:
        raise ValueError("the model and the transistors need the same code sets")
    each = {name: agreement_pct(f_model_by_set[name], f_transistors_by_set[name])
            for name in f_model_by_set}
    return max(each.values()), each


class TrimResult(NamedTuple):
    pass1_counts: tuple
    pass2_counts: tuple
    pass2_offset: int
    offset: int
    gain: int
    clamped: list
    final_counts: tuple
    err_before_pct: float
    err_after_pct: float


def target_counts(ph):
    return design.PH4_TARGET_COUNTS + (ph - design.PH_LOW) * design.SPAN_TARGET_COUNTS / (
        design.PH_HIGH - design.PH_LOW)


def counts_at(chain, phs, offset_code, gain_code, temp_c):
    v = chain.gate_voltage_v(np.asarray(phs), temp_c)
    return tuple(int(n) for n in chain.count(chain.frequency_hz(v, offset_code, gain_code)))


def two_point_trim(chain, temp_c=27.0):
    """The two passes of trim/ on the model's counts, then its error over pH 4 to 10.

    A pair the trim refuses raises trim.TrimError.
    """
    reset = (design.OFFSET_RESET_CODE, design.GAIN_RESET_CODE)
    pass1 = counts_at(chain, (design.PH_LOW, design.PH_HIGH), *reset, temp_c)
    first = trim.pass1_result(pass1)
    offset2 = trim.pass2_offset_code(first.offset)
    pass2 = counts_at(chain, (design.PH_LOW, design.PH_HIGH), offset2, first.gain, temp_c)
    final = trim.final_result(pass1, pass2)
    counts = counts_at(chain, TRIM_PH, final.offset, final.gain, temp_c)
    after = max(abs(n - target_counts(ph)) for n, ph in zip(counts, TRIM_PH))
    before = max(abs(pass1[0] - target_counts(design.PH_LOW)),
                 abs(pass1[1] - target_counts(design.PH_HIGH)))
    return TrimResult(pass1, pass2, offset2, final.offset, final.gain,
                      first.clamped() + final.clamped(), counts,
                      before / design.SPAN_TARGET_COUNTS * 100,
                      after / design.SPAN_TARGET_COUNTS * 100)


def least_slope_counts_per_v(chain, offset_code, gain_code, points=41):
    """Least local slope of the count rate f * T_gate over the span."""
    v = span_points_v(chain.parameters.v_g7_v, points)
    rate = chain.frequency_hz(v, offset_code, gain_code) * chain.parameters.gate_s
    return float(np.min(np.diff(rate) / np.diff(v)))
