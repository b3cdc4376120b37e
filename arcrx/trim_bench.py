"""The trim bench: the channel's ac at every code that the host may hold at one corner.

python3 -m arcrx.trim_bench runs under signoff as a command bench. The first run lets the host step of
benches/host.inc read rmon and choose the code, as every other bench does. The ac deck then runs once more at each
code that arcrx.trim.codes_held gives for that reading, and the worst zt_high and bw_high over them are printed.
"""

import re
import sys
from pathlib import Path

from arcrx import post, trim
from arcrx.measure import MeasureError
from arcrx.model_bench import BenchError, environment, run_ngspice, write_includes

ROOT = Path(__file__).resolve().parent.parent
FORCED = re.compile(r"host_code\s*=\s*-1\b")


def deck_text(folder):
    """benches/ac.sp on the sign-off's netlists, with the host step from the copy of host.inc in folder."""
    text = (ROOT / "benches/ac.sp").read_text()
    for name, path in (("channel.inc", folder.parent / "channel.inc"), ("host.inc", folder / "host.inc")):
        text, count = re.subn(rf"(?m)^\.include\s+{re.escape(name)}\s*$", f".include {path}", text)
        if count != 1:
            raise BenchError(f"benches/ac.sp includes {name} {count} times, not once")
    return text


def host_step(code):
    """host.inc as it stands, or with the table's choice replaced by code."""
    text = (ROOT / "benches/host.inc").read_text()
    if code is None:
        return text
    text, count = FORCED.subn(f"host_code={code}", text)
    if count != 1:
        raise BenchError("benches/host.inc has no single 'host_code = -1' to force a code with")
    return text


def run_ac(folder, code):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "host.inc").write_text(host_step(code))
    (folder / "ac.sp").write_text(deck_text(folder))
    log = run_ngspice(folder, "ac")
    figures = post.ac(folder)
    for name in ("rmon_ratio", "trim_code", "trim_code_read"):
        figures[name] = post.printed_in(log, name)
    if figures["trim_code_read"] != figures["trim_code"]:
        raise BenchError(f"{folder}: the trim pins read code {figures['trim_code_read']:g} "
                         f"while the host set {figures['trim_code']:g}")
    if code is not None and figures["trim_code"] != code:
        raise BenchError(f"{folder}: code {code} was forced and the host set {figures['trim_code']:g}")
    return figures


def main():
    told = environment()
    folder = Path(told["dir"])
    write_includes(folder, told["header"], told["netlist"], "channel.inc", host=False)

    chosen = run_ac(folder / "host", None)
    held = trim.codes_held(chosen["rmon_ratio"])
    if int(chosen["trim_code"]) not in held:
        raise BenchError(f"the host chose code {chosen['trim_code']:g}, which is not among the codes held {held}")
    results = {code: run_ac(folder / f"code_{code}", code) for code in held}

    for code, figures in results.items():
        print(f"zt_high_code{code}_dbohm = {figures['zt_high_dbohm']:.6g}")
        print(f"bw_high_code{code}_ghz = {figures['bw_high_ghz']:.6g}")
    print(f"rmon_ratio = {chosen['rmon_ratio']:.6g}")
    print(f"host_code = {chosen['trim_code']:g}")
    print(f"codes_held = {len(held)}")
    print(f"worst_zt_high_dbohm = {min(figures['zt_high_dbohm'] for figures in results.values()):.6g}")
    print(f"worst_bw_high_ghz = {min(figures['bw_high_ghz'] for figures in results.values()):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, ValueError) as error:
        print(f"trim bench: {error}", file=sys.stderr)
        sys.exit(1)
