"""The model bench: block simulations at one corner, the channel model, and the channel's own .ac.

python3 -m arcrx.model_bench runs under signoff as a command bench. It reads SIGNOFF_HEADER, SIGNOFF_NETLIST and
SIGNOFF_DIR, prints 'name = value' lines, and writes model.json and blocks.npz into SIGNOFF_DIR.
python3 -m arcrx.model_bench check MODEL_JSON holds the model's high-range transimpedance and bandwidth to the
specification's zt_high and bw_high rows, and exits non-zero when either is missed.
"""

import json
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from arcrx import measure, model
from arcrx.measure import MeasureError
from arcrx.post import complex_columns, printed_in, real_columns

ROOT = Path(__file__).resolve().parent.parent
DECKS = ("ac", "noise", "loop", "static", "channel")
RANGES = model.RANGES

# photocurrent about which the static sweep of each range is taken
AVERAGE = {"high": 25e-6, "low": 500e-6}
FAILURE = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|Timestep too small|"
                     r"no such command|Unable to open input file|^Undefined parameter|Transient op", re.M)


class BenchError(RuntimeError):
    """A block simulation failed or left no result, so there is no model to give."""


def environment():
    try:
        return {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("header", "netlist", "dir", "corner")}
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set: the model bench runs under signoff") from None


def write_includes(folder, header, netlist, name="model.inc", host=True):
    """The sign-off's header and netlists with the bench parts, and the host step unless a deck brings its own."""
    lines = [f".include {header}", f".include {netlist}", f".include {ROOT / 'build/netlist/arcrx.spice'}",
             f".include {ROOT / 'benches/parts.inc'}"] + ([f".include {ROOT / 'benches/host.inc'}"] if host else [])
    lines.append(" ".join([".param"] + [f"average_{name}={value:g}" for name, value in AVERAGE.items()]))
    (folder / name).write_text("\n".join(lines) + "\n")


def run_ngspice(folder, deck):
    """Runs folder/deck.sp in folder, and returns its log once it shows no failure."""
    log = folder / f"{deck}.log"
    with log.open("w") as output:
        done = subprocess.run(["ngspice", "-b", f"{deck}.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode or (found := FAILURE.search(text)):
        cause = f"exit {done.returncode}" if done.returncode else found.group(0).strip()
        raise BenchError(f"ngspice on {deck}.sp: {cause}; see {log}")
    return log


def simulate(folder, deck):
    (folder / f"{deck}.sp").write_text((ROOT / "benches/model" / f"{deck}.sp").read_text())
    run_ngspice(folder, deck)


# block results

def ac_blocks(folder, name):
    frequency, (i_core, v_in, v_fcg, v_pa, v_out) = complex_columns(folder / f"ac_{name}.dat", 5)
    return {"frequency": frequency, "i_core": i_core, "v_in": v_in, "v_fcg": v_fcg, "v_pa": v_pa, "v_out": v_out}


def noise_blocks(folder, name):
    frequency, (fcg_in, fcg_out) = real_columns(folder / f"noise_fcg_{name}.dat", 2)
    spectra = {"frequency": frequency, "fcg_in": fcg_in, "fcg_out": fcg_out}
    for stage, column in (("pa", "pa_out"), ("out", "out")):
        other, (density,) = real_columns(folder / f"noise_{stage}_{name}.dat", 1)
        if len(other) != len(frequency) or np.any(np.abs(other / frequency - 1) > 1e-6):
            raise BenchError(f"the {stage} noise of the {name} range was taken on another frequency grid")
        spectra[column] = density
    return spectra


def loop_blocks(folder):
    frequency, responses = complex_columns(folder / "loop.dat", 2)
    return {name: {"frequency": frequency, "return_ratio": response} for name, response in zip(RANGES, responses)}


def static_blocks(folder, name):
    current, (v_fcg, v_pa, v_out) = real_columns(folder / f"static_{name}.dat", 3)
    if not np.all(np.diff(current) > 0):
        raise BenchError(f"the static sweep of the {name} range is not ascending")
    average = AVERAGE[name]
    at = int(np.argmin(np.abs(current - average)))
    if abs(current[at] - average) > 1e-9:
        raise BenchError(f"the static sweep of the {name} range misses its average photocurrent")
    return {"current": current - average, "v_fcg": v_fcg - v_fcg[at], "v_pa": v_pa - v_pa[at], "v_out": v_out - v_out[at]}


def host_code(folder):
    """The trim code that the host step set in every block simulation, which must be one and the same."""
    codes = {printed_in(folder / f"{deck}.log", "trim_code") for deck in DECKS}
    if len(codes) != 1:
        raise BenchError(f"the block simulations ran on trim codes {sorted(codes)}")
    return codes.pop()


def blocks(folder):
    loops = loop_blocks(folder)
    found = {}
    for name in RANGES:
        found[f"ac_{name}"] = ac_blocks(folder, name)
        found[f"noise_{name}"] = noise_blocks(folder, name)
        found[f"loop_{name}"] = loops[name]
        found[f"static_{name}"] = static_blocks(folder, name)
    return found


def flattened(found):
    return {f"{block}.{key}": value for block, columns in found.items() for key, value in columns.items()}


# figures

def transistor_bandwidth(folder):
    frequency, (zt_high,) = complex_columns(folder / "channel.dat", 1)
    return measure.bandwidth(frequency, zt_high)[0], measure.db(measure.magnitude_at(frequency, zt_high, 100e6))


def main():
    told = environment()
    folder = Path(told["dir"])
    write_includes(folder, told["header"], told["netlist"])
    for deck in DECKS:
        simulate(folder, deck)

    code = host_code(folder)
    found = blocks(folder)
    np.savez(folder / "blocks.npz", **flattened(found))
    channel = model.fit(found)
    figures = model.figures(channel)
    edge, zt_transistor = transistor_bandwidth(folder)

    figures["bw_transistor_ghz"] = edge / 1e9
    figures["zt_transistor_dbohm"] = zt_transistor
    figures["bw_error_pct"] = abs(figures["bw_high_ghz"] * 1e9 / edge - 1) * 100
    figures["trim_code"] = code
    record = json.loads(channel.to_json())
    record |= {"corner": told["corner"], "figures": figures}
    (folder / "model.json").write_text(json.dumps(record, indent=1) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def check(path):
    limits = tomllib.loads((ROOT / "signoff/arcrx.limits.toml").read_text())
    rows = {row["name"]: row for row in limits["spec"]}
    try:
        figures = json.loads(Path(path).read_text())["figures"]
    except (OSError, ValueError, KeyError) as error:
        raise BenchError(f"{path} holds no model figures: {error}") from None
    missed = []
    for row, figure, unit in (("zt_high", "zt_high_dbohm", "dBΩ"), ("bw_high", "bw_high_ghz", "GHz")):
        value, least = figures.get(figure), rows[row]["min"]
        if not isinstance(value, (int, float)):
            raise BenchError(f"{path} has no {figure}")
        verdict = "below the specification's limit" if value < least else "within the specification's limit"
        print(f"model {row}: {value:.3f} {unit}, {verdict} of {least:g} {unit}")
        missed += [row] if value < least else []
    return not missed


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["check"] and len(sys.argv) == 3:
            sys.exit(0 if check(sys.argv[2]) else 1)
        main()
    except (BenchError, MeasureError, model.ModelError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
