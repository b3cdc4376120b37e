import pytest

from arcrx import datasheet, rc
from arcrx.measure import MeasureError


def write_run(folder, text):
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(text)


def test_figures_read_from_the_post_log(tmp_path):
    write_run(tmp_path / "run", "zt_core_high_dbohm = 53.533\nbw_high_ghz = 5.2999\npeaking_core_db = 2.1578\n")
    assert rc.figures(tmp_path / "run", ("zt_core_high_dbohm", "bw_high_ghz")) == [53.533, 5.2999]


def test_missing_or_repeated_figure_fails(tmp_path):
    write_run(tmp_path / "missing", "zt_core_high_dbohm = 53.5\n")
    with pytest.raises(MeasureError, match="0 values of bw_high_ghz"):
        rc.figures(tmp_path / "missing", ("zt_core_high_dbohm", "bw_high_ghz"))
    write_run(tmp_path / "twice", "bw_high_ghz = 5.3\nbw_high_ghz = 5.4\n")
    with pytest.raises(MeasureError, match="2 values"):
        rc.figures(tmp_path / "twice", ("bw_high_ghz",))


def test_missing_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="does not exist"):
        rc.figures(tmp_path / "absent", ("bw_high_ghz",))


def test_bandwidth_moved_to_the_capacitance_only_transimpedance():
    equal, slope = rc.at_equal_transimpedance((53.5, 5.3), (53.8, 4.5), (53.2, 4.62))
    assert slope == pytest.approx(-0.2)
    assert equal == pytest.approx(4.56)


def test_flat_transimpedance_refused():
    with pytest.raises(MeasureError):
        rc.at_equal_transimpedance((53.5, 5.3), (53.8, 4.5), (53.8, 4.6))


def test_table_reads_every_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(rc, "ROOT", tmp_path)
    for bench, (_, zt, bw) in rc.BENCHES.items():
        for corner in rc.CORNERS:
            for variant, (zt_value, bw_value) in {"c": (53.5, 5.3), "rc": (53.8, 4.5), "rc_r1": (53.2, 4.62)}.items():
                write_run(tmp_path / rc.run_name(variant, bench) / "spec" / bench / corner,
                          f"{zt} = {zt_value}\n{bw} = {bw_value}\n")
    rc.table()
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 2 + len(rc.BENCHES) * len(rc.CORNERS)
    assert lines[2].split(" | ")[-1] == f"{datasheet.number(4.56)} |"


def test_stepped_r1_in_the_script_and_the_netlist():
    script = "set fcg {\n    m1 {20 0.13 4}\n    r1_1 {0.5 11 1}\n    r1_4 {0.5 14.7 1}\n}\nfinish build/layout/core.gds\n"
    assert rc.r1_length(script) == 14.7
    stepped = rc.stepped_layout_script(script, 12.7)
    assert "r1_4 {0.5 12.7 1}" in stepped and "r1_1 {0.5 11 1}" in stepped
    assert f"finish {rc.STEPPED_LAYOUT}" in stepped
    netlist = "XR1_4 t3 out sub! rsil w=0.5e-6 l=14.7u m=1 b=0\nXR1_1 vdd t1 sub! rsil w=0.5e-6 l=11u m=1 b=0\n"
    assert rc.stepped_schematic(netlist, 12.7).splitlines() == [
        "XR1_4 t3 out sub! rsil w=0.5e-6 l=12.7e-6 m=1 b=0", "XR1_1 vdd t1 sub! rsil w=0.5e-6 l=11u m=1 b=0"]
