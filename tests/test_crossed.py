import pytest

from arcrx import crossed, datasheet
from arcrx.measure import MeasureError

LIMITS = """
[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 54
unit = "dB"

[[spec]]
name = "drop"
figure = "dc.drop_v"
max = 0.3
unit = "V"

[[spec]]
name = "power"
figure = "dc.power_mw"
max = 24
corners = ["tt"]

[[spec]]
name = "ratio"
figure = "model.ratio"
max = 10
"""

CONFIG = """
[[corner]]
name = "slow_cold_high"
process = "ss"
vdd = 1.32
temp = 0
res = "wcs"
cap = "wcs"

[[corner]]
name = "fast_hot_low"
process = "ff"
vdd = 1.08
temp = 100
res = "bcs"
cap = "bcs"
"""


@pytest.fixture
def project(tmp_path, monkeypatch):
    for module in (crossed, datasheet):
        monkeypatch.setattr(module, "ROOT", tmp_path)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "arcrx.limits.toml").write_text(LIMITS)
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "crossed.toml").write_text(CONFIG)
    (tmp_path / "doc").mkdir()
    return tmp_path


def write_run(root, bench, corner, text):
    folder = root / crossed.RUNS / bench / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def written(root, gain, drop, power="12"):
    write_run(root, "ac", "slow_cold_high", f"gain_db = {gain[0]}\n")
    write_run(root, "ac", "fast_hot_low", f"gain_db = {gain[1]}\n")
    write_run(root, "dc", "slow_cold_high", f"drop_v = {drop[0]}\npower_mw = {power}\n")
    write_run(root, "dc", "fast_hot_low", f"drop_v = {drop[1]}\npower_mw = {power}\n")


def figures_table(root):
    lines = (root / "doc" / "crossed.rst").read_text().splitlines()
    start = next(k for k, line in enumerate(lines) if "Figures at the crossed corners" in line)
    rows, cells = {}, []
    for line in lines[start + 4:]:
        if line.startswith("   * - "):
            cells = [line[7:]]
        elif line.startswith("     - "):
            cells.append(line[7:])
        else:
            break
        rows[cells[0]] = cells
    return rows


def test_corners_are_the_configuration_s_own_in_order(project):
    assert crossed.names() == ["slow_cold_high", "fast_hot_low"]
    assert crossed.command_of("ac")[5] == "slow_cold_high,fast_hot_low"


def test_a_configuration_without_corners_fails(project):
    (project / "benches" / "crossed.toml").write_text('include = "signoff/arcrx.limits.toml"\n')
    with pytest.raises(MeasureError, match="adds no corner"):
        crossed.names()


@pytest.mark.parametrize("gain, drop, bold", [
    ((51.7, 58.0), (0.27, 0.19), {"gain": "slow_cold_high"}),
    ((58.0, 51.7), (0.19, 0.31), {"gain": "fast_hot_low", "drop": "fast_hot_low"}),
    ((54.1, 55.0), (0.31, 0.29), {"drop": "slow_cold_high"}),
])
def test_figures_outside_their_limits_are_bold(project, gain, drop, bold):
    written(project, gain, drop)
    crossed.table()
    rows = figures_table(project)
    assert set(rows) == {"row", "gain", "drop", "power"}
    for name in ("gain", "drop"):
        for k, corner in enumerate(("slow_cold_high", "fast_hot_low")):
            cell = rows[name][3 + k]
            assert cell.startswith("**") == (bold.get(name) == corner), (name, corner, cell)
    text = (project / "doc" / "crossed.rst").read_text()
    for name, corner in bold.items():
        assert f"{name} at {corner}" in text


def test_a_row_for_typical_alone_is_shown_and_not_judged(project):
    written(project, (55, 56), (0.2, 0.2), power="30")
    crossed.table()
    rows = figures_table(project)
    assert rows["power"][1] == "≤ 24 at tt"
    assert rows["power"][3:] == ["30", "30"]
    assert "No figure lies outside its limit." in (project / "doc" / "crossed.rst").read_text()


def test_the_worst_of_several_printed_values_is_taken(project):
    written(project, (55, 56), (0.2, 0.2))
    (project / crossed.RUNS / "dc" / "spec" / "dc" / "fast_hot_low" / "run.log").write_text("drop_v = 0.1\ndrop_v = 0.35\npower_mw = 12\n")
    crossed.table()
    assert figures_table(project)["drop"][4] == "**0.35**"


def test_a_missing_run_fails(project):
    written(project, (55, 56), (0.2, 0.2))
    (project / crossed.RUNS / "ac" / "spec" / "ac" / "fast_hot_low" / "run.log").unlink()
    with pytest.raises(MeasureError, match="no run log"):
        crossed.table()


def test_a_garbled_figure_fails(project):
    written(project, (55, "nan"), (0.2, 0.2))
    with pytest.raises(MeasureError, match="nan"):
        crossed.table()
    written_again = project / crossed.RUNS / "ac" / "spec" / "ac" / "fast_hot_low" / "run.log"
    written_again.write_text("gain_db = fifty\n")
    with pytest.raises(MeasureError, match="no figure gain_db"):
        crossed.table()


def test_an_unknown_bench_is_refused_before_any_run(project, monkeypatch):
    started = []
    monkeypatch.setattr(crossed, "run_logged", lambda *arguments: started.append(arguments) or 0)
    with pytest.raises(MeasureError, match="no crossed run of model"):
        crossed.run(["ac", "model"])
    assert started == []


def test_a_run_starts_from_an_empty_folder(project, monkeypatch):
    write_run(project, "ac", "slow_cold_high", "gain_db = 60\n")
    monkeypatch.setattr(crossed, "run_logged", lambda *arguments: 1)
    crossed.run(["ac"])
    assert not (project / crossed.RUNS / "ac").exists()


def test_rows_of_the_configuration_join_the_locked_ones_once(project):
    (project / "benches" / "crossed.toml").write_text(CONFIG + """
[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 54

[[spec]]
name = "ripple"
figure = "psrr.psrr_db"
max = -12
stretch = true
""")
    for bench, text in (("ac", "gain_db = 55"), ("dc", "drop_v = 0.2\npower_mw = 20"), ("psrr", "psrr_db = -10")):
        for corner in ("slow_cold_high", "fast_hot_low"):
            folder = crossed.run_folder(bench, corner)
            folder.mkdir(parents=True)
            (folder / "run.log").write_text(text + "\n")
    crossed.table()
    text = (project / "doc" / "crossed.rst").read_text()
    assert text.count("   * - gain") == 1
    assert "ripple at slow_cold_high" in text and "ripple at fast_hot_low" in text
