# ----------------------------------------------------------------------------
# test_plots.py    Readers and figures of the datasheet plots
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from tools import plot_lock, plot_noise, plot_tuning, spectra, tuning
from tools.pll_deck import PERIOD

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.2
RELEASE = 48e-9
RISE = 40e-12
PICTURE_LIMIT = 100e3


# ----------------------------------------------------------------------------
# Per-cycle phase error
# ----------------------------------------------------------------------------

def trains(offset, cycles=12, first=RELEASE + 2e-9):
    ref = first + PERIOD * np.arange(cycles)
    return ref, ref + offset


@pytest.mark.parametrize("offset", [37e-12, -21e-12])
def test_errors_are_divided_minus_reference(offset):
    ref, div = trains(offset)
    edges, errors = plot_lock.cycle_errors(ref, div, RELEASE)
    assert edges == pytest.approx(ref, abs=1e-18)
    assert errors == pytest.approx(np.full(ref.size, offset), abs=1e-15)


def test_errors_follow_a_drifting_train():
    ref, _ = trains(0.0)
    offsets = 1e-12 * np.linspace(50, -10, ref.size)
    _, errors = plot_lock.cycle_errors(ref, ref + offsets, RELEASE)
    assert errors == pytest.approx(offsets, abs=1e-15)


def test_errors_start_after_the_release():
    ref, div = trains(10e-12, first=RELEASE - 2 * PERIOD + 1e-9)
    edges, errors = plot_lock.cycle_errors(ref, div, RELEASE)
    assert edges[0] > RELEASE and edges.size == ref.size - 2
    assert errors == pytest.approx(np.full(edges.size, 10e-12), abs=1e-15)


def test_errors_drop_a_last_reference_edge_without_its_divided_edge():
    ref, div = trains(-15e-12)
    edges, errors = plot_lock.cycle_errors(ref, div[:-1], RELEASE)
    assert edges.size == ref.size - 1
    assert errors == pytest.approx(np.full(edges.size, -15e-12), abs=1e-15)


def test_errors_need_edges_after_the_release():
    ref, div = trains(5e-12, first=RELEASE - 20 * PERIOD)
    with pytest.raises(plot_lock.LockError):
        plot_lock.cycle_errors(ref[:5], div[:5], RELEASE)


# ----------------------------------------------------------------------------
# Loop run folder
# ----------------------------------------------------------------------------

def square(t, edges):
    """A clock rising through VDD / 2 at each of edges, RISE long and high for
    half a period."""
    points_t, points_v = [0.0], [0.0]
    for edge in edges:
        for at, level in ((edge - RISE / 2, 0.0), (edge + RISE / 2, VDD),
                          (edge + PERIOD / 2 - RISE / 2, VDD), (edge + PERIOD / 2 + RISE / 2, 0.0)):
            points_t.append(at)
            points_v.append(level)
    return np.interp(t, points_t, points_v)


def loop_folder(tmp_path, offset=30e-12, vectors=("v(ref)", "v(div_clk)", "v(vctrl)"),
                header=True, garble=False):
    spec = tmp_path / "tt"
    folder = spec / "loop"
    folder.mkdir(parents=True)
    if header:
        (spec / "header.spice").write_text("* tt\n.lib /kit/cornerMOSlv.lib mos_tt\n"
                                           ".temp 27\n.param vdd=1.2\n")
    ref = RELEASE + 1.3e-9 + PERIOD * np.arange(8)
    t = np.arange(0.0, ref[-1] + PERIOD, 5e-12)
    waves = {"v(ref)": square(t, ref), "v(div_clk)": square(t, ref + offset),
             "v(vctrl)": 0.8 + 0.01 * np.exp(-t / 50e-9), "i(vsup)": -0.02 + 0 * t}
    columns = np.column_stack([column for vector in vectors for column in (t, waves[vector])])
    np.savetxt(folder / "waves.txt", columns, fmt="%.10e")
    if garble:
        with open(folder / "waves.txt", "a") as handle:
            handle.write(" ".join(["1.0e-7", "x"] * len(vectors)) + "\n")
    deck = [f"loop\n.include {spec / 'header.spice'}",
            "vsup vdd 0 {vdd}",
            f"ven en 0 pwl(0 0 {RELEASE:.6e} 0 {RELEASE + 50e-12:.6e} {{vdd}})",
            ".control", "save " + " ".join(vectors),
            "tran 4.8828e-12 1.0e-07 0 4.8828e-12",
            "wrdata waves.txt " + " ".join(vectors), ".endc", ".end"]
    (folder / "run.sp").write_text("\n".join(deck) + "\n")
    return folder, ref


def test_run_folder_gives_the_offset_of_every_cycle(tmp_path):
    folder, ref = loop_folder(tmp_path, offset=30e-12)
    run = plot_lock.transient(folder)
    assert run["release"] == pytest.approx(RELEASE)
    assert run["vdd"] == pytest.approx(VDD)
    assert (run["corner"], run["temperature"]) == ("tt", 27.0)
    assert run["edges"] == pytest.approx(ref, abs=1e-15)
    assert 1e12 * run["errors"] == pytest.approx(np.full(ref.size, 30.0), abs=0.01)
    assert run["t"][0] >= RELEASE and run["vctrl"].size == run["t"].size


def test_run_folder_with_a_late_reference(tmp_path):
    folder, ref = loop_folder(tmp_path, offset=-45e-12)
    run = plot_lock.transient(folder)
    assert 1e12 * run["errors"] == pytest.approx(np.full(ref.size, -45.0), abs=0.01)


def test_run_folder_reads_the_deck_order_of_columns(tmp_path):
    folder, ref = loop_folder(tmp_path, vectors=("v(vctrl)", "i(vsup)", "v(div_clk)", "v(ref)"))
    run = plot_lock.transient(folder)
    assert 1e12 * run["errors"] == pytest.approx(np.full(ref.size, 30.0), abs=0.01)
    assert run["vctrl"] == pytest.approx(0.8 + 0.01 * np.exp(-run["t"] / 50e-9))


def test_run_folder_without_vctrl_fails(tmp_path):
    folder, _ = loop_folder(tmp_path, vectors=("v(ref)", "v(div_clk)"))
    with pytest.raises(plot_lock.LockError, match="v\\(vctrl\\)"):
        plot_lock.transient(folder)


def test_run_folder_without_waves_fails(tmp_path):
    folder, _ = loop_folder(tmp_path)
    (folder / "waves.txt").unlink()
    with pytest.raises(plot_lock.LockError, match="waves.txt"):
        plot_lock.transient(folder)


def test_run_folder_with_garbled_waves_fails(tmp_path):
    folder, _ = loop_folder(tmp_path, garble=True)
    with pytest.raises(plot_lock.LockError, match="not numeric"):
        plot_lock.transient(folder)


def test_run_folder_without_header_fails(tmp_path):
    folder, _ = loop_folder(tmp_path, header=False)
    with pytest.raises(plot_lock.LockError, match="header"):
        plot_lock.transient(folder)


def test_run_folder_without_deck_fails(tmp_path):
    with pytest.raises(SystemExit) as failed:
        plot_lock.main([str(tmp_path), str(tmp_path / "lock.png")])
    assert "run.sp" in str(failed.value)
    assert not (tmp_path / "lock.png").exists()


def test_lock_picture_is_small(tmp_path):
    folder, _ = loop_folder(tmp_path)
    picture = tmp_path / "lock.png"
    plot_lock.main([str(folder), str(picture)])
    assert 0 < picture.stat().st_size < PICTURE_LIMIT


# ----------------------------------------------------------------------------
# Noise spectra
# ----------------------------------------------------------------------------

OFFSETS = np.logspace(4, 8, 41)
NOTES = [("corner", "tt"), ("band", 2), ("flicker_in_qvco_total", 0)]


def noise_columns():
    decades = np.log10(OFFSETS) - 4
    columns = {"qvco_total": -60 - 20 * decades, "qvco_core_thermal": -70 - 20 * decades,
               "qvco_core_flicker": -65 - 30 * decades, "qvco_filter": np.full(OFFSETS.size, -300.0)}
    for k, name in enumerate(["qvco", "pump", "reference", "total"]):
        columns[f"output_{name}"] = -110 + k - 5 * decades
    return columns


def test_spectra_round_trip(tmp_path):
    columns = noise_columns()
    spectra.write(tmp_path / spectra.NAME, OFFSETS, columns, NOTES)
    offsets, found, notes = spectra.read(tmp_path / spectra.NAME)
    assert offsets == pytest.approx(OFFSETS, rel=1e-4)
    assert list(found) == list(columns)
    for name, values in columns.items():
        assert found[name] == pytest.approx(values, abs=0.005)
    assert notes == {"corner": "tt", "band": "2", "flicker_in_qvco_total": "0"}


def test_spectra_sources_split_qvco_and_output(tmp_path):
    spectra.write(tmp_path / spectra.NAME, OFFSETS, noise_columns(), NOTES)
    offsets, qvco, output, notes = plot_noise.sources(tmp_path)
    assert sorted(qvco) == ["core_flicker", "core_thermal", "filter", "total"]
    assert sorted(output) == ["pump", "qvco", "reference", "total"]
    assert qvco["total"][20] == pytest.approx(-100.0, abs=0.005)
    assert offsets[20] == pytest.approx(1e6, rel=1e-4)


def test_spectra_must_match_the_offsets(tmp_path):
    with pytest.raises(spectra.SpectraError):
        spectra.write(tmp_path / spectra.NAME, OFFSETS, {"qvco_total": np.zeros(3)})
    with pytest.raises(spectra.SpectraError):
        spectra.write(tmp_path / spectra.NAME, OFFSETS, {"qvco total": np.zeros(OFFSETS.size)})


def test_spectra_missing_fails(tmp_path):
    with pytest.raises(spectra.SpectraError, match="cannot read"):
        plot_noise.sources(tmp_path)
    with pytest.raises(SystemExit):
        plot_noise.main([str(tmp_path), str(tmp_path / "noise.png")])


@pytest.mark.parametrize("change", [
    lambda text: text.replace("-100.00", "abc", 1),
    lambda text: text.replace("-100.00", "nan", 1),
    lambda text: "\n".join(line.rsplit(None, 1)[0] if k == 10 else line
                           for k, line in enumerate(text.splitlines())),
    lambda text: text.replace("offset_hz", "offset", 1),
    lambda text: "\n".join(text.splitlines()[:5]),
])
def test_spectra_garbled_fails(tmp_path, change):
    path = tmp_path / spectra.NAME
    spectra.write(path, OFFSETS, noise_columns(), NOTES)
    path.write_text(change(path.read_text()))
    with pytest.raises(spectra.SpectraError):
        spectra.read(path)


def test_spectra_without_output_total_fails(tmp_path):
    columns = noise_columns()
    del columns["output_total"]
    spectra.write(tmp_path / spectra.NAME, OFFSETS, columns, NOTES)
    with pytest.raises(spectra.SpectraError, match="output_total"):
        plot_noise.sources(tmp_path)


def test_spectra_without_flicker_note_fails(tmp_path):
    spectra.write(tmp_path / spectra.NAME, OFFSETS, noise_columns(), NOTES[:2])
    with pytest.raises(spectra.SpectraError, match="flicker_in_qvco_total"):
        plot_noise.sources(tmp_path)


def test_noise_bench_writes_each_source(tmp_path):
    spec = importlib.util.spec_from_file_location("noise_bench", ROOT / "bench" / "noise.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    decades = np.log10(OFFSETS) - 4
    found = {"offset_hz": OFFSETS, "qvco_dbc": -60 - 20 * decades, "flicker_converged": False,
             "qvco_parts_dbc": {"core_thermal": -70 - 20 * decades, "bias": -80 - 20 * decades}}
    parts = {"qvco": np.full(OFFSETS.size, 2e-10), "pump": np.full(OFFSETS.size, 2e-12)}
    parts["total"] = parts["qvco"] + parts["pump"]
    setting = SimpleNamespace(band=2, bias=6, pump=10)
    bench.write_spectra(tmp_path / spectra.NAME, "tt", setting, found, parts)

    offsets, qvco, output, notes = plot_noise.sources(tmp_path)
    assert sorted(qvco) == ["bias", "core_thermal", "total"]
    assert qvco["core_thermal"] == pytest.approx(found["qvco_parts_dbc"]["core_thermal"], abs=0.005)
    assert output["qvco"] == pytest.approx(np.full(OFFSETS.size, -100.0), abs=0.005)
    assert output["pump"] == pytest.approx(np.full(OFFSETS.size, -120.0), abs=0.005)
    assert output["total"][0] == pytest.approx(10 * np.log10(1.01e-10), abs=0.005)
    assert notes == {"corner": "tt", "band": "2", "bias": "6", "pump": "10",
                     "flicker_in_qvco_total": "0"}


def test_noise_picture_is_small(tmp_path):
    spectra.write(tmp_path / spectra.NAME, OFFSETS, noise_columns(), NOTES)
    picture = tmp_path / "noise.png"
    plot_noise.main([str(tmp_path), str(picture)])
    assert 0 < picture.stat().st_size < PICTURE_LIMIT


# ----------------------------------------------------------------------------
# Tuning curves
# ----------------------------------------------------------------------------

def test_tuning_curves_of_the_committed_tables():
    found = plot_tuning.tables(ROOT / "tb" / "fit")
    assert sorted(found) == sorted(plot_tuning.CORNERS)
    curves = plot_tuning.curves(found["tt"])
    assert [band for band, _, _ in curves] == list(range(tuning.BANDS))
    band, control, freq = curves[0]
    assert control[0] == pytest.approx(0.33001)
    assert freq[0] == pytest.approx(5.34608)


def test_tuning_curves_need_every_corner(tmp_path):
    for corner in ("tt", "ss"):
        (tmp_path / f"tuning_{corner}.toml").write_text(
            (ROOT / "tb" / "fit" / f"tuning_{corner}.toml").read_text())
    with pytest.raises(tuning.TuningError, match="tuning_ff"):
        plot_tuning.tables(tmp_path)


def test_tuning_curves_garbled_table_fails(tmp_path):
    for corner in plot_tuning.CORNERS:
        (tmp_path / f"tuning_{corner}.toml").write_text(
            (ROOT / "tb" / "fit" / f"tuning_{corner}.toml").read_text())
    path = tmp_path / "tuning_ss.toml"
    path.write_text(path.read_text().replace("freq_mhz = [", "freq_mhz = [x", 1))
    with pytest.raises(SystemExit):
        plot_tuning.main([str(tmp_path), str(tmp_path / "tuning.png")])


def test_tuning_picture_is_small(tmp_path):
    picture = tmp_path / "tuning.png"
    plot_tuning.main([str(ROOT / "tb" / "fit"), str(picture)])
    assert 0 < picture.stat().st_size < PICTURE_LIMIT
