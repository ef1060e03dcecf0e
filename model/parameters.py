"""The model's parameters, as the model bench writes them (model_parameters.json).

Keys, SI units throughout:

    corner, temp_c, vdd_v, seed      the run that simulated them (seed null without mismatch)
    v_g7_v, r_el_ohm, gate_s         electrode level at pH 7, electrode resistance, count window
    sense.v_sg_v, sense.i_s_a        I_S(V_SG), the sensing branch of the drawn core
    offset.i_p_a, offset.i_u_a       pedestal and step of the offset DAC's linear law
    offset.codes, offset.i_off_a     the DAC's simulated currents that the law was fitted to
    gain.g_fixed, gain.g_unit        G(g) = g_fixed + g * g_unit
    gain.codes, gain.ratio           the simulated ratios I_R/I_M that the law was fitted to
    ring.i_r_a, ring.k_r_hz_per_a    K_R(I_R) of the drawn core
    noise.v_sg_v                     electrode levels of the noise analyses
    noise.f_hz, noise.v_n_v_per_rthz input-referred density, one row a level
"""

import json
import math
import os
from dataclasses import dataclass

import numpy as np


class ParameterError(ValueError):
    """A parameter file or set the model cannot use; the message names the file and key."""


@dataclass(frozen=True)
class Parameters:
    corner: str
    temp_c: float
    vdd_v: float
    seed: object
    v_g7_v: float
    r_el_ohm: float
    gate_s: float
    sense_v_sg_v: np.ndarray
    sense_i_s_a: np.ndarray
    i_p_a: float
    i_u_a: float
    offset_codes: np.ndarray
    offset_i_off_a: np.ndarray
    g_fixed: float
    g_unit: float
    gain_codes: np.ndarray
    gain_ratio: np.ndarray
    ring_i_r_a: np.ndarray
    ring_k_r_hz_per_a: np.ndarray
    noise_v_sg_v: np.ndarray
    noise_f_hz: np.ndarray
    noise_v_n_v_per_rthz: np.ndarray

    def replace(self, **changes):
        values = {name: getattr(self, name) for name in self.__dataclass_fields__}
        values.update(changes)
        return Parameters(**values)


SCALARS = {
    "temp_c": ("temp_c", None),
    "vdd_v": ("vdd_v", "positive"),
    "v_g7_v": ("v_g7_v", "positive"),
    "r_el_ohm": ("r_el_ohm", "positive"),
    "gate_s": ("gate_s", "positive"),
    "offset.i_p_a": ("i_p_a", None),
    "offset.i_u_a": ("i_u_a", "positive"),
    "gain.g_fixed": ("g_fixed", None),
    "gain.g_unit": ("g_unit", "positive"),
}

# (key, field, rule, fewest items): "increasing" for an axis, "positive" for values above 0
TABLES = {
    "sense.v_sg_v": ("sense_v_sg_v", "increasing", 4),
    "sense.i_s_a": ("sense_i_s_a", "positive", 4),
    "offset.codes": ("offset_codes", "increasing", 2),
    "offset.i_off_a": ("offset_i_off_a", None, 2),
    "gain.codes": ("gain_codes", "increasing", 2),
    "gain.ratio": ("gain_ratio", "positive", 2),
    "ring.i_r_a": ("ring_i_r_a", "increasing", 4),
    "ring.k_r_hz_per_a": ("ring_k_r_hz_per_a", "positive", 4),
    "noise.v_sg_v": ("noise_v_sg_v", "increasing", 1),
    "noise.f_hz": ("noise_f_hz", "increasing", 2),
}

PAIRS = (("sense.v_sg_v", "sense.i_s_a"), ("offset.codes", "offset.i_off_a"),
         ("gain.codes", "gain.ratio"), ("ring.i_r_a", "ring.k_r_hz_per_a"))

def lookup(data, key, source):
    node = data
    for part in key.split("."):
        if not isinstance(node, dict) or part not in node:
            raise ParameterError(f"{source}: missing key '{key}'")
        node = node[part]
    return node


def number(value, key, source):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{source}: '{key}' is {value!r}, not a finite number")
    return float(value)


def table(value, key, source, fewest):
    if not isinstance(value, list) or len(value) < fewest:
        raise ParameterError(f"{source}: '{key}' must be a list of at least {fewest} numbers")
    return np.array([number(x, f"{key}[{i}]", source) for i, x in enumerate(value)])


def check_rule(array, key, rule, source):
    if rule == "increasing" and not np.all(np.diff(array) > 0):
        k = int(np.argmin(np.diff(array) > 0))
        raise ParameterError(f"{source}: '{key}' must increase strictly; "
                             f"item {k + 1} ({array[k + 1]:g}) is not above item {k} ({array[k]:g})")
    if rule == "positive" and not np.all(array > 0):
        k = int(np.argmin(array > 0))
        raise ParameterError(f"{source}: '{key}' must be above 0; item {k} is {array[k]:g}")


def from_dict(data, source="parameters"):
    """Parameters from the decoded JSON; ParameterError names the first fault."""
    if not isinstance(data, dict):
        raise ParameterError(f"{source}: the file must hold a JSON object")
    values = {"corner": lookup(data, "corner", source), "seed": lookup(data, "seed", source)}
    if not isinstance(values["corner"], str) or not values["corner"]:
        raise ParameterError(f"{source}: 'corner' must be a corner's name")
    for key, (field, rule) in SCALARS.items():
        values[field] = number(lookup(data, key, source), key, source)
        if rule == "positive" and not values[field] > 0:
            raise ParameterError(f"{source}: '{key}' must be above 0, not {values[field]:g}")
    arrays = {}
    for key, (field, rule, fewest) in TABLES.items():
        arrays[key] = table(lookup(data, key, source), key, source, fewest)
        check_rule(arrays[key], key, rule, source)
        values[field] = arrays[key]
    for axis, other in PAIRS:
        if len(arrays[axis]) != len(arrays[other]):
            raise ParameterError(f"{source}: '{axis}' has {len(arrays[axis])} items, "
                                 f"'{other}' {len(arrays[other])}")
    density = lookup(data, "noise.v_n_v_per_rthz", source)
    if not isinstance(density, list) or len(density) != len(arrays["noise.v_sg_v"]):
        raise ParameterError(f"{source}: 'noise.v_n_v_per_rthz' must hold one row for each of "
                             f"the {len(arrays['noise.v_sg_v'])} levels of 'noise.v_sg_v'")
    rows = []
    for k, row in enumerate(density):
        key = f"noise.v_n_v_per_rthz[{k}]"
        rows.append(table(row, key, source, len(arrays["noise.f_hz"])))
        check_rule(rows[-1], key, "positive", source)
        if len(rows[-1]) != len(arrays["noise.f_hz"]):
            raise ParameterError(f"{source}: '{key}' has {len(rows[-1])} items, "
                                 f"'noise.f_hz' {len(arrays['noise.f_hz'])}")
    values["noise_v_n_v_per_rthz"] = np.array(rows)
    if not values["noise_f_hz"][0] > 0:
        raise ParameterError(f"{source}: 'noise.f_hz' must start above 0 Hz")
    return Parameters(**values)


def to_dict(parameters, generated_by):
    p = parameters
    return {
        "generated_by": generated_by,
        "corner": p.corner, "temp_c": p.temp_c, "vdd_v": p.vdd_v, "seed": p.seed,
        "v_g7_v": p.v_g7_v, "r_el_ohm": p.r_el_ohm, "gate_s": p.gate_s,
        "sense": {"v_sg_v": p.sense_v_sg_v.tolist(), "i_s_a": p.sense_i_s_a.tolist()},
        "offset": {"i_p_a": p.i_p_a, "i_u_a": p.i_u_a, "codes": p.offset_codes.tolist(),
                   "i_off_a": p.offset_i_off_a.tolist()},
        "gain": {"g_fixed": p.g_fixed, "g_unit": p.g_unit, "codes": p.gain_codes.tolist(),
                 "ratio": p.gain_ratio.tolist()},
        "ring": {"i_r_a": p.ring_i_r_a.tolist(), "k_r_hz_per_a": p.ring_k_r_hz_per_a.tolist()},
        "noise": {"v_sg_v": p.noise_v_sg_v.tolist(), "f_hz": p.noise_f_hz.tolist(),
                  "v_n_v_per_rthz": p.noise_v_n_v_per_rthz.tolist()},
    }


def load(path):
    """Parameters from a file; ParameterError for a missing, unreadable or garbled file."""
    try:
        with open(path, encoding="utf-8") as stream:
            text = stream.read()
    except OSError as err:
        raise ParameterError(f"{path}: cannot read: {err.strerror}") from None
    except UnicodeDecodeError:
        raise ParameterError(f"{path}: not UTF-8 text") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as err:
        raise ParameterError(f"{path}: line {err.lineno}: not JSON: {err.msg}") from None
    return from_dict(data, str(path))


def save(parameters, path, generated_by):
    """Write the file whole or not at all."""
    text = json.dumps(to_dict(parameters, generated_by), indent=1) + "\n"
    temporary = f"{path}.tmp"
    with open(temporary, "w", encoding="utf-8") as stream:
        stream.write(text)
    os.replace(temporary, path)
