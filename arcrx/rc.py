"""core_ac and the channel's ac with the core's resistance extracted: python3 -m arcrx.rc [table], from the project's root.

The rc netlist marks every rsil postsim=1, which drops the model's own head resistance because the heads are
extracted, so the rc transimpedance is not the capacitance-only one. The rc bandwidth is therefore also given at the
capacitance-only transimpedance, along the slope of bandwidth against transimpedance that a shorter R1 gives on the
rc netlist at the same corner. R1 is shortened in its piece next to the output (R1_4), which every trim code keeps.
"""

import os
import re
import shutil
import subprocess
import sys

from arcrx.datasheet import ROOT, number, printed_figures, run_logged
from arcrx.measure import MeasureError

CORNERS = ("tt", "ss_hot", "ff_cold")
SCRATCH = "build/rc"
R1_STEP_UM = -2.0
LAYOUT = "build/layout/core.gds"
SCHEMATIC = "build/netlist/core_lvs.spice"
STEPPED_LAYOUT = f"{SCRATCH}/core_r1.gds"
STEPPED_SCHEMATIC = f"{SCRATCH}/core_lvs_r1.spice"

# bench, its configuration, and the names of its transimpedance and bandwidth
BENCHES = {
    "core_ac": ("core", "zt_core_high_dbohm", "bw_high_ghz"),
    "ac": ("arcrx", "zt_high_dbohm", "bw_high_ghz"),
}
VARIANTS = ("c", "rc", "rc_r1")


def config_path(config, variant):
    if variant == "c":
        return f"signoff/{config}.toml"
    return f"{SCRATCH}/{config}{'_r1' if variant == 'rc_r1' else ''}.toml"


def replace_once(text, pattern, replacement, what):
    changed, count = re.subn(pattern, replacement, text, flags=re.M)
    if count != 1:
        raise MeasureError(f"{what}: {count} matches of {pattern!r}, one expected")
    return changed


def scratch_config(config, stepped):
    text = (ROOT / "signoff" / f"{config}.toml").read_text()
    if config == "core":
        text = replace_once(text, r"^\[library\]\n", '[library]\nparasitics = "rc"\n', config)
    else:
        text = replace_once(text, r'^\[\[cell\]\]\nname = "core"\n', '[[cell]]\nname = "core"\nparasitics = "rc"\n', config)
    if stepped:
        text = replace_once(text, rf'^layout = "{LAYOUT}"$', f'layout = "{STEPPED_LAYOUT}"', config)
        text = replace_once(text, rf'^schematic = "{SCHEMATIC}"$', f'schematic = "{STEPPED_SCHEMATIC}"', config)
    return text


def r1_length(script):
    match = re.search(r"^\s+r1_4 \{(\S+) (\S+) (\S+)\}", script, flags=re.M)
    if not match:
        raise MeasureError("layout/core.tcl gives no size for r1_4")
    return float(match[2])


def stepped_layout_script(script, length):
    script = replace_once(script, r"^(\s+r1_4 \{\S+ )\S+( \S+\})", rf"\g<1>{length:g}\g<2>", "layout/core.tcl")
    return replace_once(script, rf"^finish {LAYOUT}$", f"finish {STEPPED_LAYOUT}", "layout/core.tcl")


def stepped_schematic(netlist, length):
    return replace_once(netlist, r"^(XR1_4 \S+ \S+ \S+ rsil w=\S+ l=)\S+", rf"\g<1>{length:g}e-6", SCHEMATIC)


def write_scratch():
    """The rc configurations, and the core drawn and netlisted with R1_4 shortened by R1_STEP_UM."""
    scratch = ROOT / SCRATCH
    shutil.rmtree(scratch, ignore_errors=True)
    scratch.mkdir(parents=True)
    for config in ("core", "arcrx"):
        (ROOT / config_path(config, "rc")).write_text(scratch_config(config, False))
        (ROOT / config_path(config, "rc_r1")).write_text(scratch_config(config, True))
    script = (ROOT / "layout" / "core.tcl").read_text()
    length = r1_length(script) + R1_STEP_UM
    (scratch / "core_r1.tcl").write_text(stepped_layout_script(script, length))
    (ROOT / STEPPED_SCHEMATIC).write_text(stepped_schematic((ROOT / SCHEMATIC).read_text(), length))
    rcfile = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "magic", "ihp-sg13g2.magicrc")
    with open(scratch / "core_r1.log", "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile, f"{SCRATCH}/core_r1.tcl"],
                       cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    if not (ROOT / STEPPED_LAYOUT).is_file():
        raise MeasureError(f"magic wrote no {STEPPED_LAYOUT}; see {SCRATCH}/core_r1.log")


def run_name(variant, bench):
    return f"{SCRATCH}/runs/{variant}_{bench}"


def run():
    write_scratch()
    for bench, (config, _, _) in BENCHES.items():
        for variant in VARIANTS:
            # a missed row also ends signoff sim non-zero, so only missing figures count as a failure
            run_logged(f"{bench}, {variant}", ["signoff", "sim", config_path(config, variant), bench,
                                               "--corner", ",".join(CORNERS), "-j", "2",
                                               "--out", run_name(variant, bench)],
                       ROOT / SCRATCH / "logs" / f"{variant}_{bench}.log")


def figures(folder, names):
    """The one value of each name that a run printed."""
    found = printed_figures(folder)
    values = []
    for name in names:
        if len(found.get(name, [])) != 1:
            raise MeasureError(f"{folder} gives {len(found.get(name, []))} values of {name}, one expected")
        values.append(found[name][0])
    return values


def at_equal_transimpedance(capacitance, rc, stepped):
    """rc bandwidth moved along the rc slope to the capacitance-only transimpedance; each argument is (zt_db, bw)."""
    if abs(rc[0] - stepped[0]) < 1e-3:
        raise MeasureError("the shorter R1 did not move the rc transimpedance")
    slope = (rc[1] - stepped[1]) / (rc[0] - stepped[0])
    return rc[1] + slope * (capacitance[0] - rc[0]), slope


def rows():
    found = []
    for bench, (_, zt, bw) in BENCHES.items():
        for corner in CORNERS:
            points = {variant: figures(ROOT / run_name(variant, bench) / "spec" / bench / corner, (zt, bw))
                      for variant in VARIANTS}
            equal, slope = at_equal_transimpedance(points["c"], points["rc"], points["rc_r1"])
            found.append([bench, corner, *points["c"], *points["rc"], *points["rc_r1"], slope, equal])
    return found


HEADINGS = ["bench", "corner", "zt c (dBΩ)", "bw c (GHz)", "zt rc (dBΩ)", "bw rc (GHz)",
            f"zt rc R1_4{R1_STEP_UM:+g} µm", f"bw rc R1_4{R1_STEP_UM:+g} µm", "slope (GHz/dB)", "bw rc at zt c (GHz)"]


def table():
    lines = ["| " + " | ".join(HEADINGS) + " |", "|" + "---|" * len(HEADINGS)]
    for row in rows():
        lines.append("| " + " | ".join([*row[:2], *(number(value) for value in row[2:])]) + " |")
    text = "\n".join(lines) + "\n"
    (ROOT / SCRATCH / "table.md").write_text(text)
    print(text, end="")


def main(arguments):
    try:
        if not arguments:
            run()
            table()
        elif arguments == ["table"]:
            table()
        else:
            print("usage: python3 -m arcrx.rc [table]", file=sys.stderr)
            return 2
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
