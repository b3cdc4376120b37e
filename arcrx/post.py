"""Figures of each bench from the files that its deck wrote: python3 -m arcrx.post BENCH [FOLDER].

FOLDER defaults to $SIGNOFF_DIR. Each figure is printed as 'name = value'.
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from arcrx import measure, patterns, trim
from arcrx.measure import MeasureError

SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "": 1.0}
RIPPLE_BAND = (1e6, 5e9)


def complex_columns(path, count):
    """Frequency and count complex series of an .ac wrdata file."""
    table = measure.read_table(path, 1 + 2 * count)
    return table[0], [table[1 + 2 * k] + 1j * table[2 + 2 * k] for k in range(count)]


def real_columns(path, count):
    """Time and count real series of a .tran wrdata file."""
    table = measure.read_table(path, 1 + count)
    return table[0], list(table[1:])


def flatness(frequency, response):
    """|Z(100 MHz)| - |Z(1 GHz)| in dB."""
    return measure.db(measure.magnitude_at(frequency, response, 100e6)) - measure.db(measure.magnitude_at(frequency, response, 1e9))


def ac(folder):
    frequency, (high, low, replica_high, replica_low, current, fcg, fcg_diff, pa_diff) = complex_columns(folder / "ac.dat", 8)
    paths = {"high": high, "low": low, "replica_high": replica_high, "replica_low": replica_low}
    edges = {name: measure.bandwidth(frequency, response) for name, response in paths.items()}
    figures = {}
    for name in ("high", "low"):
        figures[f"zt_{name}_dbohm"] = measure.db(measure.magnitude_at(frequency, paths[name], 100e6))
        figures[f"bw_{name}_ghz"] = edges[name][0] / 1e9
        figures[f"flatness_{name}_db"] = flatness(frequency, paths[name])
    figures["peaking_db"] = max(peaking for _, peaking in edges.values())
    figures["bw_replica_high_ghz"] = edges["replica_high"][0] / 1e9
    figures["bw_replica_low_ghz"] = edges["replica_low"][0] / 1e9
    figures["flatness_fcg_high_db"] = flatness(frequency, fcg / current)
    at = int(np.argmin(np.abs(frequency - 100e6)))
    figures["gain_fcg_ohm"] = abs(fcg[at] / current[at])
    figures["gain_postamp"] = abs(pa_diff[at] / fcg_diff[at])
    figures["gain_buffer"] = abs(high[at] / pa_diff[at])
    return figures


def core_ac(folder):
    frequency, (core,) = complex_columns(folder / "core_ac.dat", 1)
    edge, peaking = measure.bandwidth(frequency, core)
    return {"zt_core_high_dbohm": measure.db(measure.magnitude_at(frequency, core, 100e6)),
            "bw_high_ghz": edge / 1e9, "peaking_core_db": peaking}


def noise(folder):
    frequency, (density,) = real_columns(folder / "noise.dat", 1)
    return {"noise_avg_pa": measure.band_noise(frequency, density) * 1e12,
            "noise_100m_pa": float(np.interp(100e6, frequency, density)) * 1e12}


def amplitude_of(path):
    match = re.fullmatch(r"compression_([0-9.]+)([fpnumk]?)", path.name)
    if not match:
        raise MeasureError(f"{path.name} does not name an amplitude")
    return float(match[1]) * SCALES[match[2]]


def compression_records(folder, count=8, cycles=3):
    """(input peak-to-peak, output fundamental, final ctrl) of each amplitude, each run on the host's code."""
    files = sorted(folder.glob("compression_*"), key=amplitude_of)
    if len(files) != count:
        raise MeasureError(f"{count} compression records are needed and {len(files)} were found in {folder}")
    code = printed(folder, "trim_code")
    inputs, outputs, control = [], [], []
    for path in files:
        time, (differential, ctrl, trim1, trim0) = real_columns(path, 4)
        read = trim.index_of(int(np.median(trim1) > 0.5), int(np.median(trim0) > 0.5))
        if read != code:
            raise MeasureError(f"{path.name} ran on trim code {read} while the host set {code:g}")
        inputs.append(amplitude_of(path))
        outputs.append(measure.fundamental(time, differential, 1e9, cycles))
        control.append(ctrl[-1])
    return inputs, outputs, control


def compression(folder):
    inputs, outputs, control = compression_records(folder)
    return {"p1db_low_ma": measure.compression_point(inputs, outputs) * 1e3,
            "gain_low_small_ohm": outputs[0] / (inputs[0] / 2),
            "ctrl_largest_v": control[-1]}


def prbs(folder):
    time, (high, low) = real_columns(folder / "prbs.dat", 2)
    bits = measure.prbs7(patterns.BITS)
    opening_high, errors_high, swing_high = measure.eye(time, high, bits, patterns.PERIOD, patterns.START)
    opening_low, errors_low, swing_low = measure.eye(time, low, bits, patterns.PERIOD, patterns.START)
    return {"eye_high_pct": opening_high, "eye_low_pct": opening_low, "swing_high_mv": swing_high * 1e3,
            "swing_low_mv": swing_low * 1e3, "bit_errors": errors_high + errors_low}


def loop(folder):
    frequency, returns = complex_columns(folder / "loop.dat", 4)
    margins = [measure.phase_margin(frequency, series) for series in returns]
    figures = {f"phase_margin_{name}_deg": margin for name, margin in zip(("high_zero", "high_full", "low_zero", "low_full"), margins)}
    figures["phase_margin_deg"] = min(margins)
    return figures


def printed(folder, name):
    """A value that the deck printed in its log as 'name = value'."""
    return printed_in(folder / "run.log", name)


def printed_in(log, name):
    """The last value printed as 'name = value' in a log."""
    if not log.is_file():
        raise MeasureError(f"{log} does not exist")
    found = re.findall(rf"(?m)^{name} = (\S+)", log.read_text(errors="replace"))
    if not found:
        raise MeasureError(f"{log} has no line '{name} = value'")
    return float(found[-1])


def startup(folder):
    time, (differential, control, supply) = real_columns(folder / "startup.dat", 3)
    operating = printed(folder, "operating_ma")
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(vdd):
        raise MeasureError("SIGNOFF_VDD is not set, so the ctrl window is unknown")
    settle = measure.settling_time(time, differential, control, supply, operating, (0.25, vdd - 0.3))
    return {"settle_us": settle * 1e6}


def psrr(folder):
    frequency, (high, low) = complex_columns(folder / "psrr.dat", 2)
    figures = {}
    for name, ratio in (("high", high), ("low", low)):
        level, at = measure.worst_ratio(frequency, ratio, RIPPLE_BAND)
        figures[f"out_per_ripple_{name}_db"] = level
        figures[f"out_per_ripple_{name}_mhz"] = at / 1e6
    figures["psrr_db"] = max(figures["out_per_ripple_high_db"], figures["out_per_ripple_low_db"])
    return figures


def codestep(folder, step=12e-9, settle=2e-9):
    """Bits lost and the extra excursion of fcg_out - fcg_ref after a code step at the given time."""
    time, series = real_columns(folder / "codestep.dat", 6)
    bits = measure.prbs7(patterns.BITS)
    before, after = (time >= patterns.START + 2e-9) & (time < step), (time >= step) & (time < step + settle)
    if not before.any() or not after.any():
        raise MeasureError("the record does not span the code step and the time before it")
    figures, lost = {}, 0
    for name, output, front in zip(("01", "12", "23"), series[:3], series[3:]):
        errors = measure.eye(time, output, bits, patterns.PERIOD, patterns.START)[1]
        figures[f"bits_lost_{name}"] = errors
        figures[f"front_excursion_{name}_mv"] = (np.max(np.abs(front[after])) - np.max(np.abs(front[before]))) * 1e3
        lost += errors
    figures["bits_lost"] = lost
    return figures


BENCHES = {"ac": ac, "core_ac": core_ac, "noise": noise, "compression": compression, "prbs": prbs, "loop": loop,
           "startup": startup, "psrr": psrr, "codestep": codestep}


def main(arguments):
    if not arguments or arguments[0] not in BENCHES or len(arguments) > 2:
        print(f"usage: python3 -m arcrx.post {{{','.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    given = arguments[1] if len(arguments) > 1 else os.environ.get("SIGNOFF_DIR", "")
    folder = Path(given)
    if not given or not folder.is_dir():
        print("error: no run folder: give one or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[arguments[0]](folder)
    except MeasureError as error:
        print(f"error: {arguments[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
