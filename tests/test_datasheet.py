import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from arcrx import datasheet
from arcrx.measure import MeasureError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def band_pass(frequency, low, high, gain=1.0):
    s = 2j * np.pi * frequency
    return gain * s / (s + 2 * np.pi * low) / (1 + s / (2 * np.pi * high))


def write_complex(path, frequency, series):
    columns = [frequency] + [part for one in series for part in (np.real(one), np.imag(one))]
    rows = "\n".join(" ".join(f"{value:.9e}" for value in row) for row in zip(*columns))
    path.write_text("frequency " + " ".join(["v v"] * len(series)) + "\n" + rows + "\n")


# high-pass corner

def test_high_pass_corner_of_a_band_pass():
    frequency = np.geomspace(1e3, 60e9, 313)
    assert datasheet.high_pass_corner(frequency, band_pass(frequency, 50e3, 5e9, 700)) == pytest.approx(50e3, rel=0.01)
    assert datasheet.high_pass_corner(frequency, band_pass(frequency, 100e3, 5e9, 700)) == pytest.approx(100e3, rel=0.01)


def test_high_pass_corner_is_the_lower_edge():
    frequency = np.geomspace(1e3, 60e9, 313)
    corner = datasheet.high_pass_corner(frequency, band_pass(frequency, 20e3, 300e6))
    midband = abs(band_pass(np.array([100e6]), 20e3, 300e6)[0])
    expected = 20e3 * np.sqrt(midband ** 2 / 2 / (1 - midband ** 2 / 2))
    assert expected == pytest.approx(18.1e3, rel=0.01)
    assert corner == pytest.approx(expected, rel=0.01)


def test_high_pass_corner_needs_the_sweep_to_reach_it():
    frequency = np.geomspace(1e6, 60e9, 200)
    with pytest.raises(MeasureError):
        datasheet.high_pass_corner(frequency, band_pass(frequency, 50e3, 5e9))


def test_bench_figures_from_files(tmp_path):
    frequency = np.geomspace(1e3, 60e9, 313)
    write_complex(tmp_path / "response.dat", frequency, [band_pass(frequency, 150e3, 7e9, 700), band_pass(frequency, 60e3, 8e9, 260)])
    figures = datasheet.response_figures(tmp_path)
    assert figures["hp_corner_high_khz"] == pytest.approx(150, rel=0.01)
    assert figures["hp_corner_low_khz"] == pytest.approx(60, rel=0.01)


def test_garbled_or_missing_bench_file_fails(tmp_path):
    shutil.copy(CASES / "psrr_garbled.dat", tmp_path / "response.dat")
    with pytest.raises(MeasureError, match="not a row of numbers"):
        datasheet.response_figures(tmp_path)
    assert datasheet.main(["post", "response", str(tmp_path)]) == 1
    assert datasheet.main(["post", "response", str(tmp_path / "absent")]) == 2
    (tmp_path / "response.dat").unlink()
    with pytest.raises(MeasureError, match="does not exist"):
        datasheet.response_figures(tmp_path)


# run folders

def fake_project(tmp_path, monkeypatch):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "benches").mkdir()
    for name in ("signoff/arcrx.limits.toml", "signoff/arcrx.toml", "benches/datasheet.toml"):
        shutil.copy(ROOT / name, tmp_path / name)
    runs = {bench: {"command": f"signoff sim {bench}", "folder": f"build/datasheet/{bench}", "status": 0}
            for bench in datasheet.BENCHES}
    runs["model"] = {"status": "absent", "text": "no model bench"}
    (tmp_path / "build" / "datasheet").mkdir(parents=True)
    (tmp_path / "build" / "datasheet" / "runs.json").write_text(json.dumps(runs))
    (tmp_path / "doc").mkdir()
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)


def test_missing_run_folder_fails(tmp_path, monkeypatch):
    fake_project(tmp_path, monkeypatch)
    with pytest.raises(MeasureError, match="does not exist"):
        datasheet.figure_values("ac", "tt", "zt_high_dbohm")
    with pytest.raises(MeasureError, match="does not exist"):
        datasheet.table()
    assert not (tmp_path / "doc" / "characteristics.rst").exists()


def test_missing_runs_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    with pytest.raises(MeasureError, match="runs.json"):
        datasheet.table()


def test_printed_figures_keep_every_value_and_refuse_nan(tmp_path):
    (tmp_path / "run.log").write_text("Doing analysis at TEMP = 27.000000\npower_mw = 1.21e+01\npower_mw = 1.25e+01\n")
    (tmp_path / "post.log").write_text("eye_high_pct = 74.4\n")
    assert datasheet.printed_figures(tmp_path) == {"power_mw": [12.1, 12.5], "eye_high_pct": [74.4]}
    (tmp_path / "post.log").write_text("eye_high_pct = nan\n")
    with pytest.raises(MeasureError, match="nan"):
        datasheet.printed_figures(tmp_path)


def test_worst_follows_the_limit_in_both_orders():
    assert datasheet.worst([12.1, 12.5], {"max": 24}) == 12.5
    assert datasheet.worst([12.5, 12.1], {"max": 24}) == 12.5
    assert datasheet.worst([54.3, 56.1], {"min": 54}) == 54.3
    assert datasheet.worst([56.1, 54.3], {"min": 54}) == 54.3


def test_missing_plot_input_draws_nothing(tmp_path, monkeypatch):
    fake_project(tmp_path, monkeypatch)
    with pytest.raises(MeasureError, match="datasheet_transimpedance.png"):
        datasheet.plot(["datasheet_transimpedance.png"])
    assert not (tmp_path / "doc" / "datasheet_transimpedance.png").exists()


def test_model_plots_need_records_once_the_model_bench_exists(tmp_path, monkeypatch):
    fake_project(tmp_path, monkeypatch)
    config = tmp_path / "benches" / "datasheet.toml"
    config.write_text(config.read_text() + '\n[[bench]]\nname = "model"\ncommand = "true"\n')
    with pytest.raises(MeasureError, match="datasheet_bathtub.png"):
        datasheet.plot(["datasheet_bathtub.png"])
    assert not (tmp_path / "doc" / "datasheet_bathtub.png").exists()


def test_offset_runs_its_samples():
    assert datasheet.command_of("dc")[-6:] == ["--samples", "30", "-j", "2", "--out", "build/datasheet/dc"]
    assert "--samples" not in datasheet.command_of("ac")


# records of the model

def test_garbled_record_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    records = tmp_path / "build" / "records"
    records.mkdir(parents=True)
    (records / "tt-high-prbs31.npz").write_bytes(b"not a numpy archive")
    with pytest.raises(MeasureError, match="not a record"):
        datasheet.load_records("tt", "high")
    with pytest.raises(MeasureError, match="holds no"):
        datasheet.load_records("ss_hot", "high")


def test_summary_entry_needs_its_figures():
    entry = {"eye_pct": 80.0, "eye_noisy_pct": 60.0, "bathtub_width_ui_at_1e-12": 0.4, "sigma_out_mv": 1.0, "swing_mv": 100.0}
    assert datasheet.summary_entry({"tt": {"high": {"prbs31": entry}}}, "tt", "high", "prbs31") is entry
    listed = [dict(entry, corner="tt", range="high", pattern="prbs15")]
    assert datasheet.summary_entry(listed, "tt", "high", "prbs15")["swing_mv"] == 100.0
    with pytest.raises(MeasureError):
        datasheet.summary_entry({"tt": {"high": {"prbs31": dict(entry, sigma_out_mv=None)}}}, "tt", "high", "prbs31")
    with pytest.raises(MeasureError):
        datasheet.summary_entry({"tt": {}}, "tt", "high", "prbs31")


def test_sensitivity_from_swing_and_noise():
    entry = {"sigma_out_mv": 1.0, "swing_mv": 100.0}
    assert datasheet.sensitivity_ua(entry) == pytest.approx(7.03, rel=1e-6)
    assert datasheet.sensitivity_ua(dict(entry, sigma_out_mv=2.0)) == pytest.approx(14.06, rel=1e-6)
    with pytest.raises(MeasureError):
        datasheet.sensitivity_ua(dict(entry, swing_mv=-100.0))


# transistor eye

def test_eye_traces_put_the_crossings_at_whole_bits():
    period, start, step = 100e-12, 200e-12, 1e-12
    bits = np.tile([1, 0, 0, 1, 1, 1, 0, 1, 0, 0], 8)
    time = np.arange(0, start + len(bits) * period, step)
    into = time - start - 30e-12
    index = np.clip((into // period).astype(int), 0, len(bits) - 1)
    previous = np.where(bits[np.maximum(index - 1, 0)], 0.02, -0.02)
    target = np.where(bits[index], 0.02, -0.02)
    value = previous + (target - previous) * np.clip((into - index * period) / 20e-12, 0, 1)
    phase, traces = datasheet.eye_traces(time, value, period, start, skip=2)
    for centre in (0.5, 1.5):
        assert np.abs(traces[:, np.argmin(np.abs(phase - centre))]) == pytest.approx(0.02)
    early, crossing, late = (traces[:, np.argmin(np.abs(phase - at))] for at in (0.5, 1.0, 1.5))
    changed = np.sign(early) != np.sign(late)
    assert changed.sum() > 20
    assert np.abs(crossing[changed]) == pytest.approx(0, abs=0.002)


# area

def test_device_footprints():
    devices = datasheet.netlist_devices(CASES / "area_block.spice", "block")
    assert [name for name, _, _ in devices] == ["XM1", "XR1", "XC1"]
    assert datasheet.block_estimate(devices) == pytest.approx({"MOS": 5.2, "rsil": 12.8, "cap_cmim": 200.0})


def test_device_without_a_size_fails():
    with pytest.raises(MeasureError):
        datasheet.device_area("sg13_lv_nmos", {"l": "0.13u"})
    with pytest.raises(MeasureError):
        datasheet.device_area("nokit_nmos", {"w": "1u", "l": "1u"})
    with pytest.raises(MeasureError):
        datasheet.netlist_devices(CASES / "area_block.spice", "absent")


def test_a_run_that_ended_non_zero_is_read_by_its_figures(tmp_path, monkeypatch):
    fake_project(tmp_path, monkeypatch)
    runs = json.loads((tmp_path / "build" / "datasheet" / "runs.json").read_text())
    runs["prbs"]["status"] = 1
    row = {"name": "power", "figure": "prbs.power_mw", "max": 24, "corners": ["tt"], "about": "power"}
    folder = datasheet.run_folder("prbs", "tt")
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("power_mw = 15.4\npower_mw = 22.1\n")
    assert datasheet.spec_row(row, runs)[2:5] == ["22.1", "22.1", "22.1"]
    (folder / "run.log").write_text("eye_high_pct = 75\n")
    with pytest.raises(MeasureError):
        datasheet.spec_row(row, runs)
    del runs["prbs"]
    with pytest.raises(MeasureError, match="no run of prbs"):
        datasheet.spec_row(row, runs)
