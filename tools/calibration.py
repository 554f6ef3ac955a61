# ----------------------------------------------------------------------------
# calibration.py    QVCO start and trim codes per corner
# ----------------------------------------------------------------------------

# Bias search at band 7 and the mid preset, schematic netlists:
#   signoff sim bench/qvco_start.toml qvco_search --corner CORNER -j 1
# The trim code is the start code + 3, saturating at 7.
#         corner  start  trim
CODES = {"tt":   (0,     3),
         "ss":   (2,     5),
         "ff":   (0,     3)}

# Band whose mid-control frequency is nearest 5.12 GHz at the trim code, as
# qvco_tune prints it (lock point at 5.12 GHz), schematic netlists
LOCK_BAND = {"tt": 2, "ss": 1, "ff": 4}


def trim_code(corner):
    return CODES[corner][1]
