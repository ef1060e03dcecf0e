"""Design constants of the two-point trim, in one place.

Codes, the gain law and the target counts (architecture, "Frequency plan and
trim", as changed by the second design review). Counts are in a 1 ms gate.
"""

# Offset DAC: 7 binary groups of I_U; a higher code takes more current from
# the sensing branch, so the count falls as the code rises.
OFFSET_CODE_MIN = 0
OFFSET_CODE_MAX = 127
OFFSET_RESET_CODE = 64

# Gain DAC: a fixed output of 58 units plus 6 binary groups, so
# G(g) is proportional to (58 + g); one code is 1.0 % of G(42).
GAIN_CODE_MIN = 0
GAIN_CODE_MAX = 63
GAIN_RESET_CODE = 42
GAIN_FIXED_UNITS = 58

# Counts per offset code at the reset gain, in 1 ms counts: one offset step I_U (20 nA at tt,
# stack bench) times G(42) (0.66) times the ring's K_R (1.9 MHz/uA over the span at tt, transfer
# bench) is 25 kHz, so 25 counts in 1 ms. Pass 1 uses it; pass 2 measures it.
U_DESIGN_COUNTS_PER_CODE = 25.0

# Trimmed targets at 27 C, 1.8 V, 1 ms gate.
GATE_S = 1e-3
PH_LOW = 4
PH_HIGH = 10
PH4_TARGET_COUNTS = 5000
PH10_TARGET_COUNTS = 15000
SPAN_TARGET_COUNTS = PH10_TARGET_COUNTS - PH4_TARGET_COUNTS  # full scale

# Pass 2 is taken at pass 1's offset moved this many codes (design review R6):
# away from the reset code within the window, toward it outside.
PASS2_OFFSET_STEP_CODES = 16
PASS2_AWAY_WINDOW_CODES = 32

# A count is believed only within these bounds. The minimum is a 1 ms gate at
# 1 MHz, the zero_scale row's floor (pH 4 aims at 5,000, about 5 MHz): a count
# under it comes from a shorter gate or a ring below its range, and a count
# alone cannot tell which. The 16-bit counter saturates at its top value.
COUNT_MIN = 1000
COUNT_SATURATED = 65535
