"""phosc two-point trim: codes from 1 ms counts in pH 4 and pH 10 buffers.

For a bench, in Python:

    o1, g1, o2 = pass1_codes(n4, n10)       # pass 1 at offset 64, gain 42
    # take pass 2 at offset o2, gain g1: m4, m10
    o, g = final_codes((n4, n10), (m4, m10))
    die = measured_die_model((n4, n10), (m4, m10))
    n = predict_counts(ph, o, g, die)        # the model's count, real

Counts may be ints or floats; a pair the model cannot use raises TrimError.
The command is `python3 -m trim COUNTS.csv` (see __main__.py).
"""

from trim.twopoint import (Codes, DieModel, TrimError, design_die_model,
                           final_codes, final_result, measured_die_model,
                           pass1_codes, pass1_result, pass2_offset_code,
                           predict_counts)

__all__ = ["Codes", "DieModel", "TrimError", "design_die_model",
           "final_codes", "final_result", "measured_die_model",
           "pass1_codes", "pass1_result", "pass2_offset_code",
           "predict_counts"]
