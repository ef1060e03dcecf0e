"""Two-point trim: the model and its steps.

Model, in counts of a 1 ms gate:

    N(pH, o, g) = r(g, g_ref) * (S(pH) - o * U)
    r(g, g_ref) = (58 + g) / (58 + g_ref)

S(pH) and U are counts at the reference gain g_ref (S at offset code 0, U per
offset code); S is linear in pH between the pH 4 and pH 10 buffers.

Pass 1: a pair (N4, N10) at the reset codes (64, 42) with the design U gives
the first codes (o1, g1). Pass 2: a pair (M4, M10) at (o2, g1), o2 being o1
moved 16 codes (see pass2_offset_code). The span ratio of the two pairs is
the measured gain ratio k = c(g1) / c(42); the offset difference 64 - o2
then gives U. The final codes are those that put the model's pH 4 at 5000
and its span at 10000 counts, each rounded to the nearest code (a tie goes
up) and clamped to the code range.
"""

import math
from typing import NamedTuple

from trim import design


class TrimError(ValueError):
    """A count pair the trim cannot use; the message says why."""


class DieModel(NamedTuple):
    """One die's model: counts at gain code gain_ref (S at offset code 0)."""

    s4_counts: float
    s10_counts: float
    u_counts_per_code: float
    gain_ref_code: int


class Codes(NamedTuple):
    """Codes to set, and the real-valued codes they were rounded from."""

    offset: int
    gain: int
    offset_exact: float
    gain_exact: float

    def clamped(self):
        """Descriptions of the codes that fell outside their range."""
        notes = []
        if nearest_code(self.offset_exact) != self.offset:
            notes.append("offset code %.2f is outside %d..%d, clamped to %d"
                         % (self.offset_exact, design.OFFSET_CODE_MIN,
                            design.OFFSET_CODE_MAX, self.offset))
        if nearest_code(self.gain_exact) != self.gain:
            notes.append("gain code %.2f is outside %d..%d, clamped to %d"
                         % (self.gain_exact, design.GAIN_CODE_MIN,
                            design.GAIN_CODE_MAX, self.gain))
        return notes


def gain_ratio(gain_code, gain_ref_code):
    """r(g, g_ref) = (58 + g) / (58 + g_ref): the gain law."""
    return ((design.GAIN_FIXED_UNITS + gain_code)
            / (design.GAIN_FIXED_UNITS + gain_ref_code))


def nearest_code(code_exact):
    """The nearest integer code; a tie goes up."""
    return math.floor(code_exact + 0.5)


def clamp(code, code_min, code_max):
    return min(max(code, code_min), code_max)


def check_pair(pair, what="pair"):
    """Refuse a (pH 4, pH 10) count pair that the model cannot use."""
    n4_counts, n10_counts = pair
    for ph, n in ((design.PH_LOW, n4_counts), (design.PH_HIGH, n10_counts)):
        if not design.COUNT_MIN <= n < design.COUNT_SATURATED:
            raise TrimError("%s: count %s at pH %d is outside %d..%d"
                            % (what, n, ph, design.COUNT_MIN,
                               design.COUNT_SATURATED - 1))
    if not n10_counts > n4_counts:
        raise TrimError("%s: count at pH 10 (%s) is not above the count at "
                        "pH 4 (%s)" % (what, n10_counts, n4_counts))


def predict_counts(ph, offset_code, gain_code, die):
    """N(pH, o, g) of a DieModel, in 1 ms counts (real, not floored)."""
    s_counts = die.s4_counts + ((die.s10_counts - die.s4_counts)
                                * (ph - design.PH_LOW)
                                / (design.PH_HIGH - design.PH_LOW))
    return (gain_ratio(gain_code, die.gain_ref_code)
            * (s_counts - offset_code * die.u_counts_per_code))


def gain_code_for_span(die):
    """Real gain code g with r(g, g_ref) * (S10 - S4) = 10000 counts."""
    return ((design.GAIN_FIXED_UNITS + die.gain_ref_code)
            * design.SPAN_TARGET_COUNTS / (die.s10_counts - die.s4_counts)
            - design.GAIN_FIXED_UNITS)


def offset_code_for_ph4(die, gain_code):
    """Real offset code o with N(4, o, g) = 5000 counts at gain code g."""
    s4_target_counts = (design.PH4_TARGET_COUNTS
                        / gain_ratio(gain_code, die.gain_ref_code))
    return (die.s4_counts - s4_target_counts) / die.u_counts_per_code


def codes_for_targets(die):
    """The nearest codes, within range, that put pH 4 and pH 10 on target.

    The gain is chosen first, for the span; the offset then at that gain.
    """
    gain_exact = gain_code_for_span(die)
    gain = clamp(nearest_code(gain_exact),
                 design.GAIN_CODE_MIN, design.GAIN_CODE_MAX)
    offset_exact = offset_code_for_ph4(die, gain)
    offset = clamp(nearest_code(offset_exact),
                   design.OFFSET_CODE_MIN, design.OFFSET_CODE_MAX)
    return Codes(offset, gain, offset_exact, gain_exact)


def pass2_offset_code(offset1_code):
    """Pass 2's offset: pass 1's offset o1 moved 16 codes (design review R6).

    Within 32 codes of 64 it moves away from 64 (at 64 itself, down to 48);
    outside, toward 64. Toward 64 from 80 would land on 64, pass 1's own
    offset, and U would be 0/0; from 81 the pairs would differ by one code,
    and a small model misfit would make U wildly wrong. Either way pass 2
    stays within 0..127 and at least 16 codes from 64.
    """
    step = design.PASS2_OFFSET_STEP_CODES
    reset = design.OFFSET_RESET_CODE
    away_from_reset = 1 if offset1_code > reset else -1  # at 64: down
    if abs(offset1_code - reset) <= design.PASS2_AWAY_WINDOW_CODES:
        return offset1_code + step * away_from_reset
    return offset1_code - step * away_from_reset


def design_die_model(pass1_pair,
                     u_design_counts_per_code=design.U_DESIGN_COUNTS_PER_CODE):
    """Pass 1's model: the pair at the reset codes and the design U."""
    check_pair(pass1_pair, "pass 1")
    n4_counts, n10_counts = pass1_pair
    offset_shift_counts = design.OFFSET_RESET_CODE * u_design_counts_per_code
    return DieModel(n4_counts + offset_shift_counts,
                    n10_counts + offset_shift_counts,
                    u_design_counts_per_code, design.GAIN_RESET_CODE)


def pass1_result(pass1_pair,
                 u_design_counts_per_code=design.U_DESIGN_COUNTS_PER_CODE):
    """Pass 1's codes (o1, g1) with their real values."""
    return codes_for_targets(design_die_model(pass1_pair,
                                              u_design_counts_per_code))


def pass1_codes(n4_counts, n10_counts,
                u_design_counts_per_code=design.U_DESIGN_COUNTS_PER_CODE):
    """Pass 1 at the reset codes: (o1, g1, o2).

    Pass 2 is taken at offset code o2 and gain code g1.
    """
    codes = pass1_result((n4_counts, n10_counts), u_design_counts_per_code)
    return codes.offset, codes.gain, pass2_offset_code(codes.offset)


def measured_die_model(pass1_pair, pass2_pair, u_design_counts_per_code=
                       design.U_DESIGN_COUNTS_PER_CODE):
    """Both passes' model, referred to pass 2's gain g1.

    k = (M10 - M4) / (N10 - N4) is c(g1) / c(42), U cancelling in each span;
    U at g1 = (M4 - k*N4) / (64 - o2), the counts that the offset step
    from 64 to o2 moved, at gain g1.
    """
    _, gain1, offset2 = pass1_codes(*pass1_pair, u_design_counts_per_code)
    check_pair(pass2_pair, "pass 2")
    n4_counts, n10_counts = pass1_pair
    m4_counts, m10_counts = pass2_pair
    gain_ratio_measured = (m10_counts - m4_counts) / (n10_counts - n4_counts)
    u1_counts_per_code = ((m4_counts - gain_ratio_measured * n4_counts)
                          / (design.OFFSET_RESET_CODE - offset2))
    if not u1_counts_per_code > 0:
        raise TrimError("pass 2 at offset %d gives U = %.3g counts per code "
                        "at gain %d: a higher offset code must lower the count"
                        % (offset2, u1_counts_per_code, gain1))
    return DieModel(m4_counts + offset2 * u1_counts_per_code,
                    m10_counts + offset2 * u1_counts_per_code,
                    u1_counts_per_code, gain1)


def final_result(pass1_pair, pass2_pair,
                 u_design_counts_per_code=design.U_DESIGN_COUNTS_PER_CODE):
    """Final codes from both pairs, with their real values."""
    return codes_for_targets(measured_die_model(pass1_pair, pass2_pair,
                                                u_design_counts_per_code))


def final_codes(pass1_pair, pass2_pair,
                u_design_counts_per_code=design.U_DESIGN_COUNTS_PER_CODE):
    """Final codes (o, g) from pass 1's pair (N4, N10) at the reset codes
    and pass 2's pair (M4, M10) at the codes pass1_codes gave.

    Pass 2's codes are implied by pass 1's pair, so they are not arguments.
    """
    codes = final_result(pass1_pair, pass2_pair, u_design_counts_per_code)
    return codes.offset, codes.gain
