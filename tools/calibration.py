# ----------------------------------------------------------------------------
# calibration.py    Codes that the calibration leaves at each corner
# ----------------------------------------------------------------------------

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from tools import gain_table

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "tb" / "fit"
FIELDS = ("start", "bias", "band", "pump")
LIMITS = {"start": 7, "bias": 7, "band": 7, "pump": 15}
FIGURES = {"start": "start_code", "bias": "bias_code", "band": "band", "pump": "pump_code"}
GENERATOR = "bench/fit.py"

# ----------------------------------------------------------------------------
# The logic's rules
# ----------------------------------------------------------------------------

F_REF = 160e6
RATIO = 32
WINDOW = 1024                  # reference periods in a 512-cycle count window
LONG_WINDOW = 4096             # reference periods in a 2048-cycle gain-set window
TARGET = 1024                  # count of a window at the target
LONG_TARGET = TARGET * LONG_WINDOW // WINDOW
START_TOLERANCE = 0.25
START_SPREAD = 50              # band 0 must count this much more than band 7
MARGIN = 3
DIFFERENCE_LIMIT = 2 ** 13 - 1
TAPS = gain_table.TAPS
PRESET_LOW, PRESET_MID, PRESET_HIGH = 1, 2, 3
BANDS = 8


class CodesError(Exception):
    pass


@dataclass(frozen=True)
class Codes:
    corner: str
    start: int
    bias: int
    band: int
    pump: int


def count(f_osc, periods=WINDOW, f_ref=F_REF):
    """Divided-clock edges that a window of periods reference periods holds."""
    return f_osc / RATIO * periods / f_ref


def grows(early, late):
    """A core at its start code grows from a small kick."""
    return late > early


def started(band7, band0):
    """Bias search verdict: band 7 inside the start window and band 0 above it.

    A free-running divider counts alike at every band, so the spread tells
    a started core from it.
    """
    low, high = (1 - START_TOLERANCE) * TARGET, (1 + START_TOLERANCE) * TARGET
    return low <= band7 <= high and band0 - band7 >= START_SPREAD


def trim(start):
    if not 0 <= start <= 7:
        raise CodesError(f"start code {start} is not a code from 0 to 7")
    return min(start + MARGIN, 7)


def band_search(mid):
    """Band that the logic's binary search leaves, from the mid-preset count
    of every band.

    The search starts at band 3 and keeps the band nearest the target among
    those it counted, the first one on a tie.
    """
    _counts(mid, "mid-preset")
    low, high = 0, BANDS - 1
    band, best, best_error = 3, None, math.inf
    counted = set()
    while True:
        counted.add(band)
        error = abs(mid[band] - TARGET)
        if error < best_error:
            best, best_error = band, error

        # counts fall as the band code rises
        if mid[band] > TARGET:
            low = band + 1
        else:
            high = band
        if low < high:
            band = (low + high) // 2
        elif low < BANDS and low not in counted:
            band = low
        else:
            return best


def coverage(band, low, high):
    """Band that the coverage check accepts: the target between the low and
    high preset counts in either order, else one neighbour towards it."""
    _counts(low, "low-preset")
    _counts(high, "high-preset")
    tried = False
    while True:
        least, most = sorted((low[band], high[band]))
        if least <= TARGET <= most:
            return band

        # band 7 is the lowest frequency
        if not tried and TARGET > most and band > 0:
            band -= 1
        elif not tried and TARGET < least and band < BANDS - 1:
            band += 1
        else:
            raise CodesError(f"no band covers the target: band {band} counts "
                             f"{least:.1f} to {most:.1f}")
        tried = True


def gain_set(low, mid, high, long_low, long_mid, long_high):
    """Pump code and count difference of the gain set at one band.

    low and high are the coverage check's window counts, the long ones the
    gain set's. The side preset is the one whose count moves from the mid
    count towards the target, and the counters' difference is taken as the
    nearest integer to the exact one.
    """
    values = (low, mid, high, long_low, long_mid, long_high)
    if not all(_number(value) and value >= 0 for value in values):
        raise CodesError(f"counts must be finite and non-negative, not {values!r}")
    above_mid = LONG_TARGET > long_mid
    low_counts_higher = low >= high
    side = long_low if above_mid == low_counts_higher else long_high
    difference = min(math.floor(abs(side - long_mid) + 0.5), DIFFERENCE_LIMIT)
    return gain_table.pump_code(difference), difference


def choose(corner, start, table, f_ref=F_REF):
    """Codes that the logic leaves for the target f_ref x 32.

    table holds the frequency of each band at the low, mid and high presets.
    """
    if len(table) != BANDS or any(len(row) != 3 for row in table):
        raise CodesError(f"the tuning table must hold {BANDS} bands of 3 presets")
    if not all(_number(f) and f > 0 for row in table for f in row):
        raise CodesError("the tuning table holds a frequency that is not positive")
    counts = [[count(f, WINDOW, f_ref) for f in row] for row in table]
    low, mid, high = ([row[k] for row in counts] for k in range(3))
    band = coverage(band_search(mid), low, high)
    longs = [count(f, LONG_WINDOW, f_ref) for f in table[band]]
    pump, _ = gain_set(low[band], mid[band], high[band], *longs)
    return Codes(corner, start, trim(start), band, pump)


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _counts(values, name):
    if len(values) != BANDS or not all(_number(value) and value >= 0 for value in values):
        raise CodesError(f"{name} counts must be {BANDS} finite non-negative numbers, not {values!r}")


# ----------------------------------------------------------------------------
# Generated files
# ----------------------------------------------------------------------------

def header(corner):
    return f"codes_{corner}.toml    Generated by make fit ({GENERATOR}), do not edit"


def text(codes):
    rule = "# " + "-" * 76
    lines = [rule, f"# {header(codes.corner)}", rule, f'corner = "{codes.corner}"']
    lines += [f"{name:<6} = {getattr(codes, name)}" for name in FIELDS]
    return "\n".join(lines) + "\n"


def read(path, corner):
    """Codes of one corner from a file written by make fit."""
    try:
        content = Path(path).read_text()
        data = tomllib.loads(content)
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise CodesError(f"cannot read codes from {path}: {error}") from None
    if not re.search(rf"^# {re.escape(header(corner))}$", content[:400], re.M):
        raise CodesError(f"{path} does not say that make fit wrote it for {corner}")
    if data.get("corner") != corner:
        raise CodesError(f"{path} holds corner {data.get('corner')!r}, not {corner!r}")
    values = {}
    for name in FIELDS:
        value = data.get(name)
        if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= LIMITS[name]:
            raise CodesError(f"{path}: {name} = {value!r} is not a code from 0 to {LIMITS[name]}")
        values[name] = value
    if values["bias"] != trim(values["start"]):
        raise CodesError(f"{path}: bias {values['bias']} is not start {values['start']} "
                         f"plus {MARGIN}, saturating at 7")
    return Codes(corner, **values)


def codes(corner):
    return read(FOLDER / f"codes_{corner}.toml", corner)


def trim_code(corner):
    return codes(corner).bias


def announce(bench, **used):
    """Print the codes that a bench ran, one line in words and one figure each."""
    for name, value in used.items():
        if name not in FIGURES or isinstance(value, bool) or not isinstance(value, int):
            raise CodesError(f"{bench}: {name} = {value!r} is not a calibration code")
    print(f"{bench} ran the codes " + " ".join(f"{name} {value}" for name, value in used.items()))
    for name, value in used.items():
        print(f"{bench}_{FIGURES[name]} = {value}")
