# ----------------------------------------------------------------------------
# gain_table.py    Pump code from the counted tuning slope
# ----------------------------------------------------------------------------
"""The gain set counts the divided clock over two 2048-cycle windows of the
logic clock (4096 reference periods), one at the mid preset (0.50 vdd) and
one at the preset on the target's side (0.275 or 0.725 vdd, TAPS). Their
difference is

    D = |Kvco| x 0.225 vdd x 4096 / (32 f_ref)

and the pump current is Icp = Iu (8 + code), Iu = 31 uA x vdd / 1.2 V. The
code holds Icp |Kvco| near PRODUCT, for which vdd cancels:

    8 + code = PRODUCT x 0.225 x 128 x 1.2 / (31 uA x f_ref x D) = SCALE / D

The reference is taken at 160 MHz, so its 2% of range is left to the
bandwidth window.
"""

# Raised 15% above code 8 at the typical slope, because the pump delivers
# about 0.8 of its static current under pulses and its unit sits below
# 31 uA x vdd / 1.2 (27 uA at tt, 21 uA at ss), which left ss near 2.45 MHz.
# The model bench now gives 2.7 to 4.6 MHz over the corners. Above 1.15 the
# ss codes saturate at 15 and only the ff bandwidth and margin move.
PRODUCT = 1.15 * 496e-6 * 251e6  # A/V/s
F_REF = 160e6
TAPS = (0.275, 0.50, 0.725)     # preset ladder of lpf.sp, shares of vdd
SCALE = PRODUCT * (TAPS[2] - TAPS[1]) * 128 * 1.2 / (31e-6 * F_REF)
CODES = 16
LONGEST = 4096                  # no difference can exceed the window's count


def pump_code(difference):
    """4-bit pump code for a count difference, as the logic picks it."""
    if isinstance(difference, bool) or not isinstance(difference, int) or difference < 0:
        raise ValueError(f"count difference must be a non-negative integer, not {difference!r}")
    if difference == 0:
        return CODES - 1
    return min(max(round(SCALE / difference) - 8, 0), CODES - 1)


def lower_bounds():
    """Smallest difference that selects each of codes 0 to 14.

    Code 15 takes every difference below the bound of code 14. The logic
    starts from 15 and steps down to each code whose bound D reaches.
    """
    bounds = []
    for code in range(CODES - 1):
        bounds.append(min(d for d in range(LONGEST + 1) if pump_code(d) == code))
    return bounds
