"""Known answers and refusals of the model (model/).

The known chain is linear: I_S = (V_SG - V_0)/R, a constant K_R and G(g) = G_U*(58 + g), so
f = K * G_U * (58 + g) * ((V_SG - V_0)/R - I_P - o*I_U) in closed form, written out below. Its
I_P is chosen so that the two-point trim lands on offset 60, gain 30 exactly.
"""

import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import model  # noqa: E402
from model import figures, fit, records  # noqa: E402
from model.chain import power_law_integral  # noqa: E402

CASES = ROOT / "tests" / "cases"

V_0 = 0.5
R_S = 25e3
I_U = 20e-9
G_U = 0.01
GATE = 1e-3
TRIM_OFFSET, TRIM_GAIN = 60, 30
NERNST_27C = math.log(10) * 1.380649e-23 * 300.15 / 1.602176634e-19
SPAN_27C = 6 * NERNST_27C
# 10,000 counts over pH 4 to 10 at gain 30, then pH 4 at 5,000 counts at offset 60
K_HZ_PER_A = 10000 / GATE / (G_U * (58 + TRIM_GAIN) * SPAN_27C / R_S)
I_P = (1.1 - 3 * NERNST_27C - V_0) / R_S - TRIM_OFFSET * I_U - 5000 / GATE / (
    K_HZ_PER_A * G_U * (58 + TRIM_GAIN))


def closed_form_hz(v, o, g):
    return K_HZ_PER_A * G_U * (58 + g) * ((v - V_0) / R_S - I_P - o * I_U)


def linear_dict():
    v = np.linspace(0.8, 1.4, 61)
    codes = np.arange(128)
    gains = np.arange(64)
    i_r = np.geomspace(0.1e-6, 100e-6, 12)
    f = np.geomspace(1.0, 1000.0, 61)
    return {
        "corner": "tt", "temp_c": 27.0, "vdd_v": 1.8, "seed": None,
        "v_g7_v": 1.1, "r_el_ohm": 1e6, "gate_s": GATE,
        "sense": {"v_sg_v": v.tolist(), "i_s_a": ((v - V_0) / R_S).tolist()},
        "offset": {"i_p_a": I_P, "i_u_a": I_U, "codes": codes.tolist(),
                   "i_off_a": (I_P + codes * I_U).tolist()},
        "gain": {"g_fixed": 58 * G_U, "g_unit": G_U, "codes": gains.tolist(),
                 "ratio": (G_U * (58 + gains)).tolist()},
        "ring": {"i_r_a": i_r.tolist(), "k_r_hz_per_a": [K_HZ_PER_A] * len(i_r)},
        "noise": {"v_sg_v": [1.1], "f_hz": f.tolist(), "v_n_v_per_rthz": [[1e-6] * len(f)]},
    }


def linear_chain(**changes):
    return model.Chain(model.parameters.from_dict(linear_dict()).replace(**changes))


def run_command(*args):
    return subprocess.run([sys.executable, "-m", "model", *args], cwd=ROOT,
                          capture_output=True, text=True)


# transfer and trim of the known chain

def test_linear_transfer():
    chain = linear_chain()
    v = np.linspace(0.895, 1.305, 9)
    for o, g in ((64, 42), (0, 63), (127, 0), (TRIM_OFFSET, TRIM_GAIN)):
        assert chain.frequency_hz(v, o, g) == pytest.approx(closed_form_hz(v, o, g), rel=1e-12)
    assert chain.count(np.array([4999.9e3, 5000.0e3])).tolist() == [4999, 5000]
    assert figures.nonlinearity_pct(chain.frequency_hz(v, 64, 42)) == pytest.approx(0, abs=1e-9)


def test_linear_two_point_trim():
    result = figures.two_point_trim(linear_chain(), 27.0)
    assert (result.offset, result.gain) == (TRIM_OFFSET, TRIM_GAIN)
    assert result.clamped == []
    assert result.final_counts[0] in (4999, 5000) and result.final_counts[-1] in (14999, 15000)
    assert result.err_after_pct <= 0.01


def test_electrode_is_nernstian():
    chain = linear_chain()
    assert chain.gate_voltage_v(7) == pytest.approx(1.1)
    assert chain.gate_voltage_v(10, 70.0) - chain.gate_voltage_v(4, 70.0) == pytest.approx(
        6 * 0.06808, rel=2e-3)


@pytest.mark.parametrize("change", [
    {"i_p_a": 2 * I_P}, {"i_u_a": 2 * I_U}, {"g_unit": 2 * G_U, "g_fixed": 116 * G_U},
    {"ring_k_r_hz_per_a": np.full(12, 2 * K_HZ_PER_A)},
    {"sense_i_s_a": 2 * (np.linspace(0.8, 1.4, 61) - V_0) / R_S}])
def test_factor_two_is_caught(change):
    v = figures.span_points_v(1.1, 9)
    doubled = linear_chain(**change).frequency_hz(v, 64, 42)
    assert figures.agreement_pct(doubled, closed_form_hz(v, 64, 42)) > 1


# model agreement over the three code sets (R28)

def gain_unit_doubled(truth):
    """G_U doubled with G(42) kept: the reset codes cannot tell it from the truth."""
    return truth.replace(g_unit=2 * G_U, g_fixed=(58 + 42) * G_U - 42 * 2 * G_U)


def offset_unit_doubled(truth):
    """I_U doubled with I_off(64) kept."""
    return truth.replace(i_u_a=2 * I_U, i_p_a=I_P - 64 * I_U)


@pytest.mark.parametrize("wrong", [gain_unit_doubled, offset_unit_doubled])
def test_a_law_scaled_about_the_reset_codes_fails_the_agreement(wrong):
    truth = linear_chain()
    doubled = model.Chain(wrong(truth.parameters))
    v = figures.span_points_v(1.1, 9)
    sets = figures.agreement_codes(doubled, 27.0)
    assert list(sets) == ["reset", "trimmed", "full"]
    assert sets["reset"] == (64, 42) and sets["full"] == (0, 63)
    f_model = {name: doubled.frequency_hz(v, *codes) for name, codes in sets.items()}
    f_truth = {name: truth.frequency_hz(v, *codes) for name, codes in sets.items()}
    worst, each = figures.worst_agreement_pct(f_model, f_truth)
    assert each["reset"] == pytest.approx(0, abs=1e-9)
    assert worst > 1 and worst == max(each.values())


def test_the_true_chain_agrees_at_every_set():
    truth = linear_chain()
    v = figures.span_points_v(1.1, 9)
    sets = figures.agreement_codes(truth, 27.0)
    assert sets["trimmed"] == (TRIM_OFFSET, TRIM_GAIN)
    f = {name: truth.frequency_hz(v, *codes) for name, codes in sets.items()}
    worst, _ = figures.worst_agreement_pct(f, {name: closed_form_hz(v, *codes)
                                               for name, codes in sets.items()})
    assert worst == pytest.approx(0, abs=1e-9)


def test_agreement_needs_the_same_sets():
    f = np.linspace(5e6, 15e6, 9)
    with pytest.raises(ValueError):
        figures.worst_agreement_pct({"reset": f, "full": f}, {"reset": f})


# dynamic range of the known chain (R30): slope 10,000 counts over 6 S_N in a 1 ms gate

@pytest.mark.parametrize("gate_s, counts, band_high_hz", [(1e-3, 10000, 500.0), (2e-3, 20000, 250.0)])
def test_dynamic_range_follows_the_gate(gate_s, counts, band_high_hz):
    chain = linear_chain(gate_s=gate_s)
    dr = figures.dynamic_range(chain, TRIM_OFFSET, TRIM_GAIN)
    slope = counts / SPAN_27C
    assert dr.slope_counts_per_v == pytest.approx(slope, rel=1e-9)
    assert dr.band_hz == pytest.approx((1.0, band_high_hz))
    noise = 1e-6 * math.sqrt(band_high_hz - 1)
    quantisation = 1 / math.sqrt(12) / slope
    assert dr.noise_v == pytest.approx(noise, rel=1e-9)
    assert dr.quantisation_v == pytest.approx(quantisation, rel=1e-9)
    assert dr.db == pytest.approx(20 * math.log10(0.41 / math.hypot(noise, quantisation)), rel=1e-9)


def test_dynamic_range_known_number():
    """1 ms: slope 27,985 counts/V (10,000 over 357.3 mV), 22.34 uV of noise, 10.32 uV of quantisation: 84.44 dB."""
    dr = figures.dynamic_range(linear_chain(), TRIM_OFFSET, TRIM_GAIN)
    assert dr.slope_counts_per_v == pytest.approx(27985, abs=1)
    assert dr.noise_v * 1e6 == pytest.approx(22.34, abs=0.01)
    assert dr.quantisation_v * 1e6 == pytest.approx(10.32, abs=0.01)
    assert dr.db == pytest.approx(84.44, abs=0.01)


def test_noise_band_of_a_gate():
    assert figures.noise_band_hz(1e-3) == (1.0, 500.0)
    assert figures.noise_band_hz(0.1e-3) == (1.0, 5000.0)
    with pytest.raises(ValueError):
        figures.noise_band_hz(1.0)


# figures

def test_agreement_takes_the_worst_either_way():
    truth = np.linspace(5e6, 15e6, 9)
    first = truth.copy()
    first[0] += 0.3e6
    first[8] -= 0.1e6
    last = truth.copy()
    last[0] -= 0.1e6
    last[8] += 0.3e6
    assert figures.agreement_pct(first, truth) == pytest.approx(3.0)
    assert figures.agreement_pct(last, truth) == pytest.approx(3.0)


@pytest.mark.parametrize("bow", [0.08, -0.08])
def test_nonlinearity_of_a_known_bow(bow):
    x = np.linspace(0, 1, 9)
    assert figures.nonlinearity_pct(5 + 10 * (x + bow * x * (1 - x))) == pytest.approx(25 * bow)


def test_nonlinearity_worst_either_way():
    x = np.linspace(0, 1, 9)
    early = x.copy()
    early[2] += 0.02
    early[6] -= 0.01
    late = x.copy()
    late[2] -= 0.01
    late[6] += 0.02
    assert figures.nonlinearity_pct(early) == pytest.approx(2.0)
    assert figures.nonlinearity_pct(late) == pytest.approx(2.0)


def test_noise_integral_known_spectra():
    f = np.geomspace(1, 1000, 61)
    assert power_law_integral(f, np.full(61, 4e-12), 1, 500) == pytest.approx(499 * 4e-12)
    assert power_law_integral(f, 3e-12 / f, 1, 500) == pytest.approx(3e-12 * math.log(500))
    assert power_law_integral(f, 3e-12 / f ** 2, 1, 500) == pytest.approx(3e-12 * (1 - 1 / 500))
    with pytest.raises(model.ModelRangeError):
        power_law_integral(f, 1 / f, 1, 2000)


def test_dynamic_range_known_answers():
    slope = 10000 / 0.41
    assert figures.dynamic_range_db(0.0, slope) == pytest.approx(20 * math.log10(1e4 * math.sqrt(12)))
    assert figures.dynamic_range_db(41e-6, 1e12) == pytest.approx(80.0)
    chain = linear_chain()
    assert chain.noise_rms_v(1.1, 1, 500) == pytest.approx(1e-6 * math.sqrt(499))


# fits

def test_offset_law_and_its_errors():
    codes = np.arange(128)
    currents = 2.75e-6 + codes * 20e-9
    assert fit.offset_law(codes, currents) == pytest.approx((2.75e-6, 20e-9))
    for place in (3, 100):
        bent = currents.copy()
        bent[place:] += 10e-9
        step, _ = fit.offset_errors_lsb(codes, bent, 2.75e-6, 20e-9)
        assert step == pytest.approx(0.5)


def test_gain_law():
    codes = np.arange(64)
    assert fit.gain_law(codes, 0.0062 * (58 + codes)) == pytest.approx((58 * 0.0062, 0.0062))
    with pytest.raises(fit.FitError):
        fit.gain_law(codes, 0.5 - 0.001 * codes)


def test_sense_curve_from_the_diode():
    diode_v = np.linspace(1.0, 1.5, 201)
    diode_i = 1e-6 * np.exp((1.45 - diode_v) / 0.06)
    sweep_v = np.linspace(1.3, 1.1, 9)  # V_D falls as V_SG rises
    i_off = np.full(9, 4e-6)
    expected = 1e-6 * np.exp((1.45 - sweep_v) / 0.06) + 4e-6
    assert fit.sense_curve(sweep_v, i_off, diode_v, diode_i) == pytest.approx(expected, rel=1e-6)
    with pytest.raises(fit.FitError, match="outside the diode's curve"):
        fit.sense_curve(np.array([0.9, 1.2]), i_off[:2], diode_v, diode_i)
    with pytest.raises(fit.FitError, match="does not rise"):
        fit.sense_curve(sweep_v[::-1], i_off, diode_v, diode_i)


def test_ring_curve():
    i_r, k_r = fit.ring_curve([4e-6, 2e-6], [8e6, 5e6], 0.5)
    assert i_r.tolist() == pytest.approx([1e-6, 2e-6])
    assert k_r.tolist() == pytest.approx([5e12, 4e12])


# range

def test_outside_the_curves_is_refused():
    chain = linear_chain()
    with pytest.raises(model.ModelRangeError):
        chain.sense_current_a(1.5)
    with pytest.raises(model.ModelRangeError):
        chain.ring_frequency_hz(150e-6)
    assert chain.ring_frequency_hz(np.array([0.0, -1e-6])).tolist() == [0.0, 0.0]


# parameter files

def write(tmp_path, data, name="parameters.json"):
    path = tmp_path / name
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    return path


def test_transfer_command(tmp_path):
    run = run_command("transfer", str(write(tmp_path, linear_dict())))
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert lines[0] == "v_sg_v,f_hz,count" and len(lines) == 10
    v, f, n = (float(x) for x in lines[5].split(","))
    assert f == pytest.approx(closed_form_hz(v, 64, 42), rel=1e-6)
    assert n == math.floor(closed_form_hz(v, 64, 42) * GATE)


def corrupt(key, value):
    data = linear_dict()
    node = data
    parts = key.split(".")
    for part in parts[:-1]:
        node = node[part]
    if value is KeyError:
        del node[parts[-1]]
    else:
        node[parts[-1]] = value
    return data


@pytest.mark.parametrize("key, value, says", [
    ("ring.k_r_hz_per_a", KeyError, "missing key 'ring.k_r_hz_per_a'"),
    ("corner", KeyError, "missing key 'corner'"),
    ("offset.i_u_a", "20n", "'offset.i_u_a' is '20n', not a finite number"),
    ("offset.i_u_a", -20e-9, "'offset.i_u_a' must be above 0"),
    ("gate_s", True, "'gate_s' is True"),
    ("offset.i_p_a", float("nan"), "'offset.i_p_a' is nan, not a finite number"),
    ("sense.v_sg_v", [0.8, 0.9, 0.9, 1.0], "'sense.v_sg_v' must increase strictly"),
    ("sense.i_s_a", [1e-6, 2e-6, 3e-6, 4e-6], "'sense.v_sg_v' has 61 items, 'sense.i_s_a' 4"),
    ("ring.i_r_a", [1e-6], "'ring.i_r_a' must be a list of at least 4 numbers"),
    ("noise.v_n_v_per_rthz", [[1e-6] * 3], "'noise.v_n_v_per_rthz[0]' must be a list of at least 61"),
])
def test_garbled_parameters_are_refused(tmp_path, key, value, says):
    path = write(tmp_path, corrupt(key, value))
    with pytest.raises(model.ParameterError) as caught:
        model.parameters.load(path)
    assert says in str(caught.value) and str(path) in str(caught.value)
    run = run_command("transfer", str(path))
    assert run.returncode == 2 and says in run.stderr and run.stdout == ""


@pytest.mark.parametrize("case, says", [
    ("model_bad_not_json.json", "line 3: not JSON"),
    ("model_bad_empty.json", "not JSON"),
    ("model_missing.json", "cannot read"),
])
def test_unreadable_files_are_refused(case, says):
    run = run_command("transfer", str(CASES / case))
    assert run.returncode == 2 and says in run.stderr and run.stdout == ""


# records

def test_records_refuse_missing_runs(tmp_path):
    out = tmp_path / "records.json"
    run = run_command("records", "--nominal", str(tmp_path / "none"), "--samples", str(tmp_path),
                      "--temperatures", str(tmp_path), "--out", str(out), "--data", str(tmp_path / "data"))
    assert run.returncode == 2 and "model_parameters.json: cannot read" in run.stderr
    assert not out.exists() and not (tmp_path / "data").exists()


def test_records_need_enough_samples(tmp_path):
    nominal = model.parameters.from_dict(linear_dict())
    with pytest.raises(records.RecordsError, match="at least 8"):
        records.trim_mismatch(nominal, [nominal] * 3)


def test_die_of_the_nominal_spread_is_the_nominal():
    nominal = model.parameters.from_dict(linear_dict())
    spread = records.spread_of(nominal, nominal)
    assert spread == pytest.approx([0.0, 1.0, I_P, I_U, 58 * G_U, G_U, 1.0], abs=1e-12)
    die = model.Chain(records.die_parameters(nominal, spread))
    v = figures.span_points_v(1.1, 9)
    assert die.frequency_hz(v, 64, 42) == pytest.approx(closed_form_hz(v, 64, 42), rel=1e-9)


def fake_runs(tmp_path, agree_pct):
    """Run folders as the model benches leave them, from the known chain."""
    rng = np.random.default_rng(7)
    nominal = tmp_path / "tt"
    nominal.mkdir()
    (nominal / "model_parameters.json").write_text(json.dumps(linear_dict()))
    (nominal / "model_figures.json").write_text(json.dumps({"agree_pct": agree_pct, "dr_db": 80.0}))
    v = figures.span_points_v(1.1, 9).tolist()
    (nominal / "model_transfer.json").write_text(json.dumps(
        {"v_sg_v": v, "sets": {name: {"offset": o, "gain": g,
                                      "f_model_hz": closed_form_hz(np.array(v), o, g).tolist(),
                                      "f_transistors_hz": closed_form_hz(np.array(v), o, g).tolist()}
                               for name, (o, g) in (("reset", (64, 42)), ("trimmed", (60, 30)),
                                                    ("full", (0, 63)))}}))
    for k in range(1, 11):
        data = linear_dict()
        scale = 1 + 0.003 * rng.standard_normal(4)
        data["offset"]["i_p_a"] *= scale[0]
        data["offset"]["i_u_a"] *= scale[1]
        data["gain"]["g_unit"] *= scale[2]
        data["ring"]["k_r_hz_per_a"] = [x * scale[3] for x in data["ring"]["k_r_hz_per_a"]]
        folder = tmp_path / "samples" / f"tt_sample_{k}"
        folder.mkdir(parents=True)
        (folder / "model_parameters.json").write_text(json.dumps(data))
    for temp in ("0.0", "70.0"):
        folder = tmp_path / "temperatures" / f"tt_temp_{temp}"
        folder.mkdir(parents=True)
        data = linear_dict()
        data["temp_c"] = float(temp)
        (folder / "model_parameters.json").write_text(json.dumps(data))
    return ["records", "--nominal", str(nominal), "--samples", str(tmp_path / "samples"),
            "--temperatures", str(tmp_path / "temperatures"), "--out", str(tmp_path / "out.json"),
            "--data", str(tmp_path / "data")]


def test_records_of_the_known_chain(tmp_path):
    run = run_command(*fake_runs(tmp_path, 0.1))
    assert run.returncode == 0, run.stderr
    made = json.loads((tmp_path / "out.json").read_text())
    assert made["failed"] == []
    assert made["linearity"]["worst_pct"] == pytest.approx(0, abs=1e-6)
    assert made["linearity"]["codes"] == 128 * 64
    assert made["drift"]["drift_pct"] == 0 and made["drift"]["trim_offset"] == TRIM_OFFSET
    assert made["trim_mismatch"]["dies"] == 1000 and made["trim_mismatch"]["err_after_max_pct"] < 1
    for table in ("model_transfer_tt", "model_noise_density", "model_trim_dies",
                  "model_linearity_offset", "model_linearity_gain"):
        assert (tmp_path / "data" / f"{table}.csv").read_text().startswith("# ")
        assert "generated by make model" in (tmp_path / "data" / f"{table}.csv").read_text()


def test_records_write_a_missed_limit_and_fail(tmp_path):
    run = run_command(*fake_runs(tmp_path, 1.5))
    assert run.returncode == 1
    made = json.loads((tmp_path / "out.json").read_text())
    assert made["failed"] == ["model_agreement"] and made["rows"]["model_agreement"]["failed"]


def test_linearity_record_catches_a_bow():
    nominal = model.parameters.from_dict(linear_dict())
    bowed = nominal.replace(ring_k_r_hz_per_a=K_HZ_PER_A * (nominal.ring_i_r_a / 1e-6) ** -0.3)
    record, _, _ = records.linearity(model.Chain(bowed))
    assert record["failed"] and record["worst_pct"] > 2


@pytest.mark.parametrize("cold, hot", [(0.99, 1.02), (1.02, 0.99)])
def test_drift_takes_the_larger_change_either_way(cold, hot):
    nominal = model.parameters.from_dict(linear_dict())
    moved = {t: nominal.replace(temp_c=t, ring_k_r_hz_per_a=nominal.ring_k_r_hz_per_a * s)
             for t, s in ((0.0, cold), (70.0, hot))}
    record = records.drift(nominal, moved)
    n27 = record["count_ph7"]["27"]
    assert record["drift_pct"] == pytest.approx(0.02 * n27 / 100, abs=0.011)
    assert not record["failed"]
