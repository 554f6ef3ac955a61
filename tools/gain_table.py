# ----------------------------------------------------------------------------
# gain_table.py    Pump code from the counted tuning slope
# ----------------------------------------------------------------------------
"""The gain set counts the divided clock over two 2048-cycle windows of the
logic clock (4096 reference periods), one at the mid preset (0.50 vdd) and
one at the preset on the target's side (0.275 or 0.725 vdd, TAPS). Their
difference is

    D = |Kvco| x 0.225 vdd x 4096 / (32 f_ref)

and the pump current is Icp = Iu (8 + code), Iu = 77.5 uA x vdd / 1.2 V. The
code holds Icp |Kvco| near PRODUCT, for which vdd cancels:

    8 + code = PRODUCT x 0.225 x 128 x 1.2 / (77.5 uA x f_ref x D) = SCALE / D

The reference is taken at 160 MHz, so its 2% of range is left to the
bandwidth window.
"""

# Set by the lowest bandwidth, which lies at ff on the low preset's side:
# the varactors' C-V curve is steep below 0.55 V and flat above 0.75 V, so
# the half range there reads more than the local slope and the gain set
# picks a low code. PRODUCT lifts that case over 2.5 MHz and keeps the
# highest, at ff on the high side, under 6 MHz. The pump unit sits below
# 77.5 uA x vdd / 1.2 (72, 57 and 91 uA at tt, ss and ff), and the pump
# delivers about 0.7 of its static current under pulses.
PRODUCT = 1.294e-3 * 250e6      # A/V/s
UNIT = 77.5e-6                  # at 1.2 V
F_REF = 160e6
TAPS = (0.275, 0.50, 0.725)     # preset ladder of lpf.sp, shares of vdd
SCALE = PRODUCT * (TAPS[2] - TAPS[1]) * 128 * 1.2 / (UNIT * F_REF)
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
