"""Known answers and refusals of the two-point trim (trim/).

Expected codes here come from each die's truth, (P4, P10, U): the counts at
pH 4 and pH 10 at offset code 0 and the reset gain, and the counts per offset
code at the reset gain, with N = (58 + g)/100 * (P - o*U) and counts floored
as the bench floors f * 1 ms. The truth, the nearest codes and the pass 1
rule are written out below from the architecture, not taken from trim/.
"""

import csv
import math
import os
import random
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))  # the trim package, however pytest is started

import trim  # noqa: E402
from trim.__main__ import main  # noqa: E402

CASES = ROOT / "tests" / "cases"

# The case files' pass 2 codes were chosen with this design U (counts per
# offset code at the reset gain); the tests pin it, so that setting the
# design U from simulation does not change them.
U_DESIGN_CASES = 50

# Truth of every die in the case files: P4, P10, U as exact fractions.
TRUTH = {
    "A": ("9830", "22330", "48"),
    "B": ("7886", "18986", "55"),
    "C": ("10445", "21345", "50"),
    "o064": ("8246", "17946", "53"),
    "o080": ("9410", "19810", "53"),
    "o096": ("9856", "19556", "53"),
    "o097": ("10260", "20660", "53"),
    "o032": ("6272", "15972", "47"),
    "o031": ("6576", "16976", "47"),
    "o048": ("7072", "16772", "47"),
    "o000": ("4962", "14662", "52"),
    "o127": ("11770", "22170", "53"),
    "lo_o": ("5222", "15622", "169/4"),
    "hi_o": ("9454", "19054", "73/2"),
    "g0": ("11003", "28203", "48"),
    "g63": ("7706", "15956", "51"),
    "gain_hi": ("7604", "15604", "217/4"),
    "gain_lo": ("11937", "29937", "829/16"),
    "ok": ("7880", "17880", "45"),
    "ofs_hi": ("11700", "21700", "50"),
    "n064": ("8200", "18200", "50"),
    "n100": ("9772", "19272", "50"),
    "n020": ("6505", "17505", "50"),
    "n090": ("9490", "19490", "50"),
    "n010": ("5015", "14015", "50"),
}

# Known-answer files: exit status and the dies named on standard error.
KNOWN = {
    "trim_orders": (0, []),
    "trim_columns": (0, []),
    "trim_pass2_offsets": (0, []),
    "trim_range_ends": (0, []),
    "trim_next": (0, []),
    "trim_clamped": (3, ["gain_hi", "gain_lo"]),
    "trim_clamped_offset": (3, ["ofs_hi"]),
    "trim_next_clamped": (3, ["gain_hi"]),
    "trim_misfit": (0, []),
}


# --- independent reference ---------------------------------------------------

def nearest(x):
    return math.floor(x + Fraction(1, 2))


def clamp(x, low, high):
    return min(max(x, low), high)


def truth_of(name):
    return tuple(Fraction(v) for v in TRUTH[name])


def model_count(truth, ph, offset, gain):
    p4, p10, u = truth
    p = p4 if ph == 4 else p10
    return math.floor(Fraction(58 + gain, 100) * (p - offset * u))


def truth_codes(truth):
    """Nearest codes, in range, with 10000 counts span and pH 4 at 5000."""
    p4, p10, u = truth
    gain = clamp(nearest(Fraction(10**6) / (p10 - p4) - 58), 0, 63)
    offset = clamp(nearest((p4 - Fraction(500000, 58 + gain)) / u), 0, 127)
    return offset, gain


def pass2_offset_rule(o1):
    if o1 == 64:
        return 48
    away = 1 if o1 > 64 else -1
    return o1 + 16 * away if abs(o1 - 64) <= 32 else o1 - 16 * away


def pass1_rule(n4, n10, u_design=U_DESIGN_CASES):
    """(o1, g1, o2) from a pair at (64, 42) with the design U."""
    g1 = clamp(nearest(Fraction(10**6, n10 - n4) - 58), 0, 63)
    o1 = clamp(nearest(64 + (n4 - Fraction(500000, 58 + g1)) / u_design),
               0, 127)
    return o1, g1, pass2_offset_rule(o1)


def read_case(name):
    with open(CASES / (name + ".csv"), newline="") as stream:
        rows = [{k.strip(): v.strip() for k, v in row.items()}
                for row in csv.DictReader(stream, skipinitialspace=True)]
    for row in rows:
        for key in ("pass", "ph", "offset", "gain", "count"):
            row[key] = int(row[key])
    return rows


def run(path, capsys):
    status = main([str(path)], u_design_counts_per_code=U_DESIGN_CASES)
    out, err = capsys.readouterr()
    return status, out, err


# --- the case files are what their truth says --------------------------------

@pytest.mark.parametrize("name", [n for n in KNOWN if n != "trim_misfit"])
def test_case_counts_follow_truth(name):
    rows = read_case(name)
    pass1 = {}
    for row in rows:
        assert row["count"] == model_count(truth_of(row["die"]), row["ph"],
                                           row["offset"], row["gain"]), row
        if row["pass"] == 1:
            assert (row["offset"], row["gain"]) == (64, 42)
            pass1[(row["die"], row["ph"])] = row["count"]
    for row in rows:
        if row["pass"] == 2:
            _, g1, o2 = pass1_rule(pass1[(row["die"], 4)],
                                   pass1[(row["die"], 10)])
            assert (row["offset"], row["gain"]) == (o2, g1), row


@pytest.mark.parametrize("name", [n for n in KNOWN if n != "trim_misfit"])
def test_expected_output_is_truth(name):
    rows = read_case(name)
    passes = {}
    for row in rows:
        passes.setdefault(row["die"], {}).setdefault(row["pass"], {})[
            row["ph"]] = row["count"]
    expected = ["die,offset,gain,state"]
    for die in sorted(passes):
        if 2 in passes[die]:
            offset, gain = truth_codes(truth_of(die))
            expected.append("%s,%d,%d,final" % (die, offset, gain))
        else:
            _, g1, o2 = pass1_rule(passes[die][1][4], passes[die][1][10])
            expected.append("%s,%d,%d,next" % (die, o2, g1))
    assert (CASES / (name + ".out")).read_text().splitlines() == expected


def test_pass2_offsets_file_covers_the_rule():
    """Pass 1 lands at 0, 31, 32, 48, 64, 80, 96, 97, 127, as named."""
    rows = read_case("trim_pass2_offsets")
    pass1 = {(r["die"], r["ph"]): r["count"] for r in rows if r["pass"] == 1}
    dies = sorted({r["die"] for r in rows})
    assert [pass1_rule(pass1[(d, 4)], pass1[(d, 10)])[0] for d in dies] == \
        [int(d[1:]) for d in dies]


def test_range_ends_are_reached():
    text = (CASES / "trim_range_ends.out").read_text().splitlines()[1:]
    codes = {line.split(",")[0]: tuple(map(int, line.split(",")[1:3]))
             for line in text}
    assert codes == {"g0": (50, 0), "g63": (70, 63), "hi_o": (127, 46),
                     "lo_o": (0, 38)}


# --- the trim gives the known answers ----------------------------------------

@pytest.mark.parametrize("name", list(KNOWN))
def test_known_answer(name, capsys):
    status, out, err = run(CASES / (name + ".csv"), capsys)
    expected_status, clamped_dies = KNOWN[name]
    assert out == (CASES / (name + ".out")).read_text()
    assert status == expected_status
    named = sorted({line.split()[2].rstrip(":") for line in err.splitlines()})
    assert named == sorted(clamped_dies)


@pytest.mark.parametrize("name", list(KNOWN))
def test_rows_in_any_order(name, capsys, tmp_path):
    """Rows reversed (pH 10 before pH 4 where it was after) and shuffled."""
    lines = (CASES / (name + ".csv")).read_text().splitlines()
    header, rows = lines[0], lines[1:]
    shuffled = rows[:]
    random.Random(4).shuffle(shuffled)
    for order in (rows[::-1], shuffled):
        path = tmp_path / (name + ".csv")
        path.write_text("\n".join([header] + order) + "\n")
        status, out, _ = run(path, capsys)
        assert status == KNOWN[name][0]
        assert out == (CASES / (name + ".out")).read_text()


def test_misfit_by_hand():
    """A gain array 5 % weak at code 22, against the law's 0.80.

    Pass 1 (6250, 18750): span 12500, g1 = 1e6/12500 - 58 = 22, and
    o1 = 64 + (6250 - 5000/0.80)/50 = 64, so pass 2 is at (48, 22).
    Pass 2 (5358, 14858): k = 9500/12500 = 0.76; U at g1 =
    (5358 - 0.76*6250)/(64 - 48) = 38. g = 80*10000/9500 - 58 = 26.21 -> 26;
    at 26, r = 84/80 = 1.05, o = 48 + (5358 - 5000/1.05)/38 = 63.69 -> 64.
    """
    assert trim.pass1_codes(6250, 18750) == (64, 22, 48)
    assert trim.final_codes((6250, 18750), (5358, 14858)) == (64, 26)
    result = trim.final_result((6250, 18750), (5358, 14858))
    assert result.gain_exact == pytest.approx(800000 / 9500 - 58)
    assert result.offset_exact == pytest.approx(
        48 + (5358 - 5000 / 1.05) / 38)


# --- every pass 1 offset, from the model -------------------------------------

def synthetic_die(rng, o1):
    """Truth (P4, P10, U) whose pass 1 lands at offset o1, no ties."""
    while True:
        g1 = rng.randint(5, 50)
        span = 10**6 / (58 + g1 + rng.uniform(-0.4, 0.4))
        n4 = 500000 / (58 + g1) + (o1 - 64 + rng.uniform(-0.4, 0.4)) * 50
        u = rng.uniform(30, 75)
        p4 = n4 + 64 * u
        p10 = p4 + span
        gain_exact = 10**6 / span - 58
        gain = round(gain_exact)
        offset_exact = (p4 - 500000 / (58 + gain)) / u
        if min(abs(gain_exact % 1 - 0.5), abs(offset_exact % 1 - 0.5)) > 0.1:
            return p4, p10, u, offset_exact, gain


def float_counts(p4, p10, u, offset, gain):
    r = (58 + gain) / 100
    return r * (p4 - offset * u), r * (p10 - offset * u)


@pytest.mark.parametrize("floor_counts", [False, True])
def test_every_pass1_offset(floor_counts):
    rng = random.Random(20260)
    for o1 in range(128):
        p4, p10, u, offset_exact, gain = synthetic_die(rng, o1)
        pair1 = float_counts(p4, p10, u, 64, 42)
        if floor_counts:
            pair1 = tuple(math.floor(n) for n in pair1)
        got_o1, g1, o2 = trim.pass1_codes(*pair1, u_design_counts_per_code=50)
        assert (got_o1, g1) == (o1, gain)
        assert o2 == pass2_offset_rule(o1)
        pair2 = float_counts(p4, p10, u, o2, g1)
        if floor_counts:
            pair2 = tuple(math.floor(n) for n in pair2)
        expected = (clamp(round(offset_exact), 0, 127), gain)
        assert trim.final_codes(pair1, pair2,
                                u_design_counts_per_code=50) == expected, o1


def test_pass2_offset_by_hand():
    table = {0: 16, 16: 32, 31: 47, 32: 16, 48: 32, 63: 47, 64: 48, 65: 81,
             80: 96, 96: 112, 97: 81, 111: 95, 127: 111}
    assert {o: trim.pass2_offset_code(o) for o in table} == table
    for o1 in range(128):
        o2 = trim.pass2_offset_code(o1)
        assert 0 <= o2 <= 127 and abs(o2 - o1) == 16 and abs(o2 - 64) >= 16


# --- the API for the bench ---------------------------------------------------

def test_centred_die_api():
    """(5000, 15000) at the reset codes is on target: o1 = 64, g1 = 42.

    Pass 2 at (48, 42) with U = 45: counts rise by 16*45 = 720.
    """
    assert trim.pass1_codes(5000, 15000) == (64, 42, 48)
    assert trim.final_codes((5000, 15000), (5720, 15720)) == (64, 42)
    die = trim.measured_die_model((5000, 15000), (5720, 15720))
    assert die == trim.DieModel(5720 + 48 * 45, 15720 + 48 * 45, 45, 42)
    assert trim.predict_counts(7, 64, 42, die) == pytest.approx(10000)
    assert trim.predict_counts(4, 48, 42, die) == pytest.approx(5720)


def test_ties_round_up():
    """Span 16000: g1 = 1e6/16000 - 58 = 4.5 -> 5; then r = 0.63 and
    o1 = 64 + (7937 - 5000/0.63)/50 = 64.01 -> 64.
    (5025, 15025): g1 = 42, o1 = 64 + 25/50 = 64.5 -> 65, pass 2 at 81.
    """
    assert trim.pass1_codes(7937, 23937, u_design_counts_per_code=50) == \
        (64, 5, 48)
    assert trim.pass1_codes(5025, 15025, u_design_counts_per_code=50) == \
        (65, 42, 81)


def test_die_model_reproduces_both_passes():
    p4, p10, u = (float(x) for x in truth_of("A"))
    pair1, pair2 = (6758, 19258), (4408, 14408)  # die A, exact counts
    die = trim.measured_die_model(pair1, pair2,
                                  u_design_counts_per_code=U_DESIGN_CASES)
    for (offset, gain), pair in (((64, 42), pair1), ((90, 22), pair2)):
        for ph, n in zip((4, 10), pair):
            assert trim.predict_counts(ph, offset, gain, die) == \
                pytest.approx(n)
    assert trim.predict_counts(7, 75, 22, die) == pytest.approx(
        0.8 * ((p4 + p10) / 2 - 75 * u))


@pytest.mark.parametrize("pair1, pair2, words", [
    ((999, 15000), None, "count 999 at pH 4"),
    ((5000, 65535), None, "count 65535 at pH 10"),
    ((15000, 5000), None, "not above"),
    ((5000, 15000), (4500, 14500), "U = -31.2"),
    ((5000, 15000), (5720, 5000), "not above"),
])
def test_api_refusals(pair1, pair2, words):
    with pytest.raises(trim.TrimError, match=words.replace(".", r"\.")):
        if pair2 is None:
            trim.pass1_codes(*pair1)
        else:
            trim.final_codes(pair1, pair2)


# --- refusals ---------------------------------------------------------------

REFUSED = {
    "empty": (1, "empty file"),
    "header_only": (1, "no rows after the header"),
    "missing_column": (1, "missing column 'gain'"),
    "unknown_column": (1, "unknown column 'temp'"),
    "duplicate_column": (1, "column 'ph' appears twice"),
    "empty_column_name": (1, "empty column name"),
    "blank_line": (3, "blank line"),
    "blank_last_line": (4, "blank line"),
    "extra_field": (3, "7 fields, the header has 6"),
    "short_row": (3, "5 fields, the header has 6"),
    "empty_die": (3, "empty die name"),
    "quoted_field": (2, "quoted fields are not accepted"),
    "repeated_header": (4, "repeated header line"),
    "not_utf8": (3, "not UTF-8 text"),
    "non_integer_count": (3, "count '15000.5' is not an integer"),
    "non_integer_offset": (4, "offset 'x' is not an integer"),
    "empty_count": (3, "count '' is not an integer"),
    "offset_range": (4, "offset code 128 is out of range 0..127"),
    "offset_negative": (4, "offset code -1 is out of range 0..127"),
    "gain_range": (5, "gain code 64 is out of range 0..63"),
    "ph": (3, "pH 7: the buffers are pH 4 and pH 10"),
    "pass": (4, "pass 3: a pass is 1 or 2"),
    "count_low": (2, "count 999 is under 1000, the count of a 1 ms gate at 1 MHz"),
    "count_zero": (2, "count 0: no FOUT edge in the gate"),
    "count_negative": (3, "count -12 is negative"),
    "count_short_gate": (2, "count 93 is under 1000, the count of a 1 ms gate at 1 MHz, the "
                            "lowest frequency the macro is specified for (pH 4 aims at 5000): a "
                            "gate shorter than 1 ms, or a ring below its range"),
    "count_saturated": (3, "count 65535 is at or above 65535"),
    "ph_order": (3, "count at pH 10 (5000, line 2) is not above the count "
                    "at pH 4 (15000, line 3)"),
    "ph_equal": (3, "is not above"),
    "pass2_order": (5, "die D pass 2: count at pH 10 (5720, line 5) is not "
                       "above"),
    "conflict": (6, "die D pass 1 pH 4 conflicts with line 2"),
    "pass1_codes": (2, "pass 1 is taken at the reset codes, offset 64, "
                       "gain 42"),
    "pass2_codes": (4, "implies pass 2 at offset 48, gain 42"),
    "pass2_split_codes": (5, "row at offset 48, gain 41: pass 1 (lines 2, 3) "
                             "implies pass 2 at offset 48, gain 42"),
    "pass2_without_pass1": (2, "has pass 2 rows but no pass 1 rows"),
    "missing_buffer_pass1": (2, "die D pass 1 has no pH 10 row"),
    "missing_buffer_pass2": (4, "die D pass 2 has no pH 4 row"),
    "u_not_positive": (4, "a higher offset code must lower the count"),
    "two_faults": (3, "count 'abc' is not an integer"),
}


@pytest.mark.parametrize("name", list(REFUSED))
def test_refused(name, capsys):
    path = CASES / ("trim_bad_%s.csv" % name)
    line, reason = REFUSED[name]
    status, out, err = run(path, capsys)
    assert status == 2
    assert out == ""
    assert err.startswith("trim: %s:%d: " % (path, line))
    assert reason in err.splitlines()[0]


def test_every_fault_is_named(capsys):
    path = CASES / "trim_bad_two_faults.csv"
    status, out, err = run(path, capsys)
    assert (status, out) == (2, "")
    assert err.splitlines() == [
        "trim: %s:3: count 'abc' is not an integer" % path,
        "trim: %s:6: count 70000 is at or above 65535: counter saturated"
        % path]


def test_identical_duplicate_accepted(capsys):
    """trim_orders.csv repeats B's pass 1 pH 10 row unchanged."""
    lines = (CASES / "trim_orders.csv").read_text().splitlines()
    assert lines.count("B,1,10,64,42,15466") == 2


def test_every_bad_file_is_tested():
    files = {p.name for p in CASES.glob("trim_bad_*.csv")}
    assert files == {"trim_bad_%s.csv" % n for n in REFUSED}


# --- the command ------------------------------------------------------------

def command(*args):
    return subprocess.run([sys.executable, "-m", "trim", *args], cwd=ROOT,
                          capture_output=True, text=True, check=False)


def test_command_help():
    done = command("--help")
    assert done.returncode == 0
    assert "die,pass,ph,offset,gain,count" in done.stdout


def test_command_known_answer():
    """Centred dies: pass 2's codes do not depend on the design U."""
    done = command("tests/cases/trim_misfit.csv")
    assert (done.returncode, done.stdout, done.stderr) == (
        0, "die,offset,gain,state\nM,64,26,final\n", "")


def test_command_clamped():
    done = command("tests/cases/trim_clamped.csv")
    assert done.returncode == 3
    assert done.stdout == (CASES / "trim_clamped.out").read_text()
    assert done.stderr.splitlines() == [
        "trim: die gain_hi: gain code 67.00 is outside 0..63, clamped to 63",
        "trim: die gain_lo: gain code -2.44 is outside 0..63, clamped to 0"]


def test_command_refused():
    done = command("tests/cases/trim_bad_ph.csv")
    assert (done.returncode, done.stdout) == (2, "")
    assert done.stderr == ("trim: tests/cases/trim_bad_ph.csv:3: pH 7: the "
                           "buffers are pH 4 and pH 10\n")


def test_command_missing_file():
    done = command("tests/cases/trim_no_such_file.csv")
    assert (done.returncode, done.stdout) == (2, "")
    assert "cannot read tests/cases/trim_no_such_file.csv" in done.stderr


def test_lot_from_the_trim_bench(capsys):
    """Counts that the trim bench read at tt and at the two resistor crossings (27 C, 1.8 V).

    With the design U, the counts file gives the codes that the bench set from the same counts
    (final_offset, final_gain: tt 60, 31; ss with resistors low 77, 15; ff with resistors high
    46, 47), so `make trim` and the bench agree.
    """
    status = main([str(CASES / "trim_lot.csv")])
    out, err = capsys.readouterr()
    assert (status, err) == (0, "")
    assert out == (CASES / "trim_lot.out").read_text()
    codes = {line.split(",")[0]: tuple(map(int, line.split(",")[1:3]))
             for line in out.splitlines()[1:]}
    assert codes == {"tt": (60, 31), "ss_rlow": (77, 15), "ff_rhigh": (46, 47)}


def test_short_gate_names_both_readings(capsys):
    """Counts of a 20 us gate: each line is refused, and neither says the ring is dead."""
    path = CASES / "trim_bad_count_short_gate.csv"
    status, out, err = run(path, capsys)
    assert (status, out) == (2, "")
    lines = err.splitlines()
    assert [line.split(": ", 2)[1] for line in lines] == [f"{path}:2", f"{path}:3"]
    assert all("gate shorter than 1 ms" in line and "dead" not in line for line in lines)


# --- make trim --------------------------------------------------------------

def make_trim(counts):
    return subprocess.run(["make", "-s", "--no-print-directory", "-C", str(ROOT), "trim",
                           "COUNTS=" + str(counts)], capture_output=True, text=True, check=False)


def test_make_trim_name_with_a_space(tmp_path):
    path = tmp_path / "lot from the tester.csv"
    path.write_bytes((CASES / "trim_lot.csv").read_bytes())
    done = make_trim(path)
    assert done.returncode == 0, done.stderr
    assert done.stdout.endswith((CASES / "trim_lot.out").read_text())


def test_make_trim_runs_no_command_from_the_name(tmp_path):
    """The name 'lot.csv; touch MARK' is one file name: read as it is, and MARK never made."""
    mark = tmp_path / "made_by_the_name"
    path = tmp_path / ("lot.csv; touch " + mark.name)
    path.write_bytes((CASES / "trim_lot.csv").read_bytes())
    done = subprocess.run(["make", "-s", "--no-print-directory", "-f", str(ROOT / "Makefile"),
                           "trim", "COUNTS=" + path.name, "PYTHON=" + sys.executable],
                          cwd=tmp_path, capture_output=True, text=True, check=False,
                          env=dict(os.environ, PYTHONPATH=str(ROOT)))
    assert done.returncode == 0, done.stderr
    assert done.stdout.endswith((CASES / "trim_lot.out").read_text())
    assert not mark.exists()
    missing = make_trim(str(tmp_path / "none.csv") + "; touch " + str(mark))
    assert missing.returncode == 2 and "cannot read" in missing.stderr
    assert not mark.exists()


def test_make_trim_keeps_the_clamped_status():
    """GNU make exits 2 on any failed recipe (its statuses are 0, 1 and 2 only); the trim's 3
    stays in make's own 'Error 3' line and in the recipe's note, with the clamped codes."""
    done = make_trim(CASES / "trim_clamped.csv")
    assert done.returncode == 2
    assert "make trim: trim exit status 3: codes clamped" in done.stderr
    assert "Error 3" in done.stderr
    assert "trim: die gain_hi: gain code 67.00 is outside 0..63, clamped to 63" in done.stderr
    assert done.stdout.endswith((CASES / "trim_clamped.out").read_text())
    direct = command(str(CASES / "trim_clamped.csv"))
    assert direct.returncode == 3


def test_make_trim_keeps_the_refused_status():
    done = make_trim(CASES / "trim_bad_ph.csv")
    assert done.returncode == 2
    assert "make trim: trim exit status 2: file refused" in done.stderr
    assert "Error 2" in done.stderr and "pH 7: the buffers are pH 4 and pH 10" in done.stderr
    assert "die,offset,gain,state" not in done.stdout


def test_make_trim_without_a_file():
    done = subprocess.run(["make", "-s", "--no-print-directory", "-C", str(ROOT), "trim"],
                          capture_output=True, text=True, check=False,
                          env={k: v for k, v in os.environ.items() if k != "COUNTS"})
    assert done.returncode == 2 and "give COUNTS=file" in done.stderr
