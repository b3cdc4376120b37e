from pathlib import Path

import pytest

from arcrx import trim_bench
from arcrx.model_bench import BenchError


def test_forced_code_replaces_the_table_choice():
    text = trim_bench.host_step(2)
    assert "host_code=2" in text and "host_code=-1" not in text
    assert trim_bench.host_step(None) == (trim_bench.ROOT / "benches/host.inc").read_text()


def test_host_step_without_its_parameter_fails(monkeypatch, tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches/host.inc").write_text(".param code_bit1=0 code_bit0=0\n")
    monkeypatch.setattr(trim_bench, "ROOT", tmp_path)
    with pytest.raises(BenchError):
        trim_bench.host_step(1)


def test_deck_takes_the_run_folder_includes(tmp_path):
    folder = tmp_path / "code_1"
    text = trim_bench.deck_text(folder)
    assert f".include {tmp_path / 'channel.inc'}" in text
    assert f".include {folder / 'host.inc'}" in text
    assert ".include channel.inc" not in text and ".include host.inc" not in text


def test_deck_without_the_host_step_fails(monkeypatch, tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches/ac.sp").write_text("title\n.include channel.inc\n.end\n")
    monkeypatch.setattr(trim_bench, "ROOT", tmp_path)
    with pytest.raises(BenchError):
        trim_bench.deck_text(tmp_path / "code_0")
