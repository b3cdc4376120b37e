from pathlib import Path

import numpy as np
import pytest

from arcrx import measure, patterns, post
from arcrx.measure import MeasureError

ROOT = Path(__file__).parent.parent


def write_complex(path, frequency, series):
    columns = [frequency] + [part for one in series for part in (np.real(one), np.imag(one))]
    rows = "\n".join(" ".join(f"{value:.9e}" for value in row) for row in zip(*columns))
    path.write_text("frequency " + " ".join(["v v"] * len(series)) + "\n" + rows + "\n")


def test_committed_pattern_is_current():
    assert (ROOT / "benches" / "prbs7.inc").read_text() == patterns.deck_text()


def test_pattern_edges_are_25_ps_from_20_to_80_percent():
    points = patterns.pwl([1, 0])
    (start, low), (end, high) = points[1], points[2]
    assert (end - start) * 0.6 == pytest.approx(25e-12)
    assert (low, high) == (0.0, 0.5)


def test_amplitude_from_file_name():
    assert post.amplitude_of(Path("compression_1.07m")) == pytest.approx(1.07e-3)
    assert post.amplitude_of(Path("compression_100u")) == pytest.approx(1e-4)
    with pytest.raises(MeasureError):
        post.amplitude_of(Path("compression_big"))


def test_missing_record_fails(tmp_path, capsys):
    assert post.main(["prbs", str(tmp_path)]) == 1
    assert "does not exist" in capsys.readouterr().err


def test_unknown_bench_fails(tmp_path):
    assert post.main(["eye", str(tmp_path)]) == 2


def test_compression_needs_all_eight_records(tmp_path):
    time = np.linspace(0, 6e-9, 601)
    for amplitude in ("0.1m", "0.2m"):
        rows = "\n".join(f"{t:.6e} {1e-3 * np.sin(2e9 * np.pi * t):.6e} 0.6" for t in time)
        (tmp_path / f"compression_{amplitude}").write_text("time differential control\n" + rows + "\n")
    with pytest.raises(MeasureError, match="8 compression records"):
        post.compression(tmp_path)


@pytest.mark.parametrize("poles", [(1e6, 1e5, 3e6, 2e5), (1e5, 1e6, 2e5, 3e6)])
def test_loop_reports_the_worst_margin(tmp_path, poles):
    frequency = np.geomspace(100, 1e9, 301)
    series = [1e5 / (1j * frequency) / (1 + 1j * frequency / pole) for pole in poles]
    write_complex(tmp_path / "loop.dat", frequency, series)
    figures = post.loop(tmp_path)
    names = ["phase_margin_high_zero_deg", "phase_margin_high_full_deg", "phase_margin_low_zero_deg", "phase_margin_low_full_deg"]
    worst = names[poles.index(min(poles))]
    assert figures["phase_margin_deg"] == pytest.approx(figures[worst])
    assert figures["phase_margin_deg"] == min(figures[name] for name in names)
    assert figures["phase_margin_deg"] < max(figures[name] for name in names) - 10


def second_order(frequency, natural, quality):
    s = 1j * frequency / natural
    return 1 / (s * s + s / quality + 1)


@pytest.mark.parametrize("peaked", [0, 1, 2, 3])
def test_ac_peaking_is_the_worst_path(tmp_path, peaked):
    frequency = np.geomspace(1e6, 60e9, 1201)
    paths = [second_order(frequency, 8e9, 0.6) for _ in range(4)]
    paths[peaked] = second_order(frequency, 8e9, 1.2)
    flat = np.ones_like(frequency)
    write_complex(tmp_path / "ac.dat", frequency, [500 * paths[0], 150 * paths[1], paths[2], paths[3], flat, 250 * flat, 250 * flat, 500 * flat])
    figures = post.ac(tmp_path)
    expected = -10 * np.log10(1 / 1.2 ** 2 - 1 / (4 * 1.2 ** 4))
    assert figures["peaking_db"] == pytest.approx(expected, abs=0.02)
    assert figures["zt_high_dbohm"] == pytest.approx(20 * np.log10(500), abs=0.01)
    assert figures["gain_fcg_ohm"] == pytest.approx(250)
    assert figures["gain_postamp"] == pytest.approx(2.0)


def test_core_ac_single_pole(tmp_path):
    frequency = np.geomspace(1e6, 60e9, 1201)
    write_complex(tmp_path / "core_ac.dat", frequency, [1000 / (1 + 1j * frequency / 5e9)])
    figures = post.core_ac(tmp_path)
    assert figures["bw_high_ghz"] == pytest.approx(5.0, rel=0.01)
    assert figures["zt_core_high_dbohm"] == pytest.approx(60.0, abs=0.01)
    assert figures["peaking_core_db"] == pytest.approx(0.0, abs=0.01)


def test_core_ac_without_record_fails(tmp_path, capsys):
    assert post.main(["core_ac", str(tmp_path)]) == 1
    assert "does not exist" in capsys.readouterr().err


def test_no_run_folder_is_refused(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.chdir(tmp_path)
    assert post.main(["ac"]) == 2


@pytest.mark.parametrize("worse", ["high", "low"])
def test_psrr_is_the_worse_range(tmp_path, worse):
    frequency = np.geomspace(1e3, 60e9, 313)
    loud, quiet = np.full(313, 0.5 + 0j), np.full(313, -0.05 + 0j)
    write_complex(tmp_path / "psrr.dat", frequency, [loud, quiet] if worse == "high" else [quiet, loud])
    figures = post.psrr(tmp_path)
    assert figures["psrr_db"] == pytest.approx(-6.02, abs=0.01)
    assert figures[f"out_per_ripple_{worse}_db"] == pytest.approx(-6.02, abs=0.01)
    assert min(figures["out_per_ripple_high_db"], figures["out_per_ripple_low_db"]) == pytest.approx(-26.02, abs=0.01)


def test_psrr_ignores_a_resonance_above_5_ghz(tmp_path):
    frequency = np.geomspace(1e3, 60e9, 2001)
    s = 1j * frequency / 8e9
    resonant = 0.1 / (s * s + 0.05 * s + 1)
    write_complex(tmp_path / "psrr.dat", frequency, [resonant, 0.01 * resonant])
    figures = post.psrr(tmp_path)
    assert figures["out_per_ripple_high_mhz"] == pytest.approx(5000, rel=1e-6)
    assert figures["psrr_db"] < 0


def test_psrr_garbled_record_fails(tmp_path, capsys):
    (tmp_path / "psrr.dat").write_text((ROOT / "tests" / "cases" / "psrr_garbled.dat").read_text())
    with pytest.raises(MeasureError, match="not a row of numbers"):
        post.psrr(tmp_path)
    assert post.main(["psrr", str(tmp_path)]) == 1
    assert "not a row of numbers" in capsys.readouterr().err


def write_real(path, time, series):
    rows = "\n".join(" ".join(f"{value:.9e}" for value in row) for row in zip(time, *series))
    path.write_text("time " + " ".join(["v"] * len(series)) + "\n" + rows + "\n")


def codestep_record(path, disturbance, flipped=()):
    time = np.arange(0, 25.8e-9, 5e-12)
    bits = measure.prbs7(patterns.BITS)
    index = np.clip(((time - patterns.START) // patterns.PERIOD).astype(int), 0, len(bits) - 1)
    signal = np.where(bits[index], 0.05, -0.05)
    signal[time < patterns.START] = 0.0
    outputs, fronts = [], []
    for name, extra in zip(("01", "12", "23"), disturbance):
        output = signal.copy()
        if name in flipped:
            window = (time > 15e-9) & (time < 15.5e-9)
            output[window] = -output[window]
        front = signal / 10 + extra * ((time >= 12e-9) & (time < 12.5e-9))
        outputs.append(output)
        fronts.append(front)
    write_real(path / "codestep.dat", time, outputs + fronts)


def test_codestep_counts_lost_bits_of_each_step(tmp_path):
    codestep_record(tmp_path, (0.002, 0.0, 0.001), flipped=("12",))
    figures = post.codestep(tmp_path)
    assert figures["bits_lost_01"] == 0 and figures["bits_lost_23"] == 0
    assert figures["bits_lost_12"] == 5
    assert figures["bits_lost"] == 5
    assert figures["front_excursion_01_mv"] == pytest.approx(2.0, abs=1e-6)
    assert figures["front_excursion_12_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["front_excursion_23_mv"] == pytest.approx(1.0, abs=1e-6)


def test_codestep_short_record_fails(tmp_path):
    time = np.arange(0, 10e-9, 5e-12)
    write_real(tmp_path / "codestep.dat", time, [np.zeros_like(time)] * 6)
    with pytest.raises(MeasureError):
        post.codestep(tmp_path)
