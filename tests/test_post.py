from pathlib import Path

import numpy as np
import pytest

from arcrx import measure, patterns, post
from arcrx.measure import MeasureError

ROOT = Path(__file__).parent.parent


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


def test_loop_reports_the_worst_margin(tmp_path):
    frequency = np.geomspace(100, 1e9, 301)
    series = [1e5 / (1j * frequency) / (1 + 1j * frequency / pole) for pole in (1e6, 1e5, 3e6, 2e5)]
    columns = [frequency] + [part for one in series for part in (one.real, one.imag)]
    rows = "\n".join(" ".join(f"{value:.9e}" for value in row) for row in zip(*columns))
    (tmp_path / "loop.dat").write_text("frequency a a b b c c d d\n" + rows + "\n")
    figures = post.loop(tmp_path)
    assert figures["phase_margin_deg"] == pytest.approx(figures["phase_margin_high_full_deg"])
    assert figures["phase_margin_deg"] == min(value for name, value in figures.items() if name != "phase_margin_deg")
    assert figures["phase_margin_high_full_deg"] < figures["phase_margin_low_full_deg"] < figures["phase_margin_high_zero_deg"]
