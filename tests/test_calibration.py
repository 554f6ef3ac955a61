# ----------------------------------------------------------------------------
# test_calibration.py    Reading the generated calibration codes
# ----------------------------------------------------------------------------

import pytest

from tools import calibration, spicerun

GOOD = 'corner = "ss"\nstart = 2\nbias = 5\nband = 1\npump = 14\n'


def write(tmp_path, text):
    path = tmp_path / "codes_ss.toml"
    path.write_text(text)
    return path


def test_reads_every_code(tmp_path):
    codes = calibration.read(write(tmp_path, GOOD), "ss")
    assert (codes.start, codes.bias, codes.band, codes.pump) == (2, 5, 1, 14)


@pytest.mark.parametrize("text", [
    GOOD.replace('"ss"', '"tt"'),
    GOOD.replace("pump = 14", "pump = 16"),
    GOOD.replace("bias = 5", "bias = -1"),
    GOOD.replace("band = 1", "band = 1.0"),
    GOOD.replace("band = 1", "band = true"),
    GOOD.replace("start = 2\n", ""),
    GOOD.replace("=", ":"),
    "",
])
def test_refuses_wrong_or_garbled_files(tmp_path, text):
    with pytest.raises(calibration.CodesError):
        calibration.read(write(tmp_path, text), "ss")


def test_refuses_a_missing_file(tmp_path):
    with pytest.raises(calibration.CodesError):
        calibration.read(tmp_path / "codes_ss.toml", "ss")


def test_every_corner_has_its_committed_codes():
    for corner in ("tt", "ss", "ff"):
        assert calibration.codes(corner).corner == corner


def test_transient_asks_for_klu_only_when_told():
    assert ".options klu" in spicerun.transient(1e-12, 1e-9, ["v(a)"], klu=True)
    assert ".options klu" not in spicerun.transient(1e-12, 1e-9, ["v(a)"])
