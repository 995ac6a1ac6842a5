# ----------------------------------------------------------------------------
# tester.py : production offset trim, run as the tester
# ----------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

from nyash import ngspice, trim

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "offset.sp"
# The core is the merged extraction, as sign-off simulates it
NETLISTS = ["nyash_core_merged", "nyash_amp", "nyash_bias", "nyash_driver", "nyash_trimdac"]
CODE_LINE = ".param trim_code    = 32"

# supply and temperature corners of the specification's trimmed-offset row
EXTREMES = [(1.62, 0), (1.62, 105), (1.98, 0), (1.98, 105)]
TRIM_VDD = 1.8
TRIM_TEMP = 27


class TesterError(Exception):
    pass


# ---------------------------------------------------------------- deck

def deck(header, netlist, code, vdd, temp):
    try:
        body = ngspice.bench_body(BENCH, {CODE_LINE: f".param trim_code = {code}"})
    except ngspice.NgspiceError as error:
        raise TesterError(str(error)) from None
    return ngspice.deck("Nyash offset trim step", header, netlist, body, temp=temp, vdd=vdd)


# ---------------------------------------------------------------- ngspice

figures = ngspice.figures


def simulate(folder, name, text):
    try:
        found = ngspice.figures(ngspice.run(folder, name, text))
        ngspice.require(found, ("offset_mv", "h1_h2_mv"), f"{Path(folder) / name}.log")
    except ngspice.NgspiceError as error:
        raise TesterError(str(error)) from None
    return found


class Part:
    """One part on the tester: a model header, a netlist, a work folder."""

    def __init__(self, header, netlist, folder):
        self.header, self.netlist, self.folder = header, netlist, Path(folder)

    def measure(self, code, vdd=TRIM_VDD, temp=TRIM_TEMP):
        name = f"code{code:02d}_{vdd:.2f}v_{temp}c"
        text = deck(self.header, self.netlist, code, vdd, temp)
        return simulate(self.folder, name, text)

    def offset(self, code):
        return self.measure(code)["offset_mv"] * 1e-3


# ---------------------------------------------------------------- test flow

def run_part(part):
    chosen = trim.search(part.offset)
    results = [("trim_code", chosen.code), ("trim_residual_mv", chosen.offset * 1e3)]
    worst = 0.0
    for vdd, temp in EXTREMES:
        found = part.measure(chosen.code, vdd, temp)
        tag = f"{round(vdd * 100)}v_{temp}c"
        results.append((f"offset_{tag}_mv", found["offset_mv"]))
        results.append((f"h1_h2_{tag}_mv", found["h1_h2_mv"]))
        worst = max(worst, abs(found["offset_mv"]))
    results.append(("offset_worst_mv", worst))
    return chosen, results


def kit_files(folder, corner):
    """A header and netlist for a run outside sign-off: the kit's own .lib."""
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    library = pdk / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.exists():
        raise TesterError(f"no model library at {library}")
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f".lib {library} {corner}\n")
    parts = [ROOT / "build" / f"{name}.spice" for name in NETLISTS]
    missing = [str(path) for path in parts if not path.exists()]
    if missing:
        raise TesterError(f"netlists missing (run make netlist layout): {', '.join(missing)}")
    netlist = folder / "cells.spice"
    netlist.write_text("".join(path.read_text() + "\n" for path in parts))
    return header, netlist


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nyash.tester")
    parser.add_argument("--corner", default="tt", help="kit corner outside sign-off")
    parser.add_argument("--record", help="file that records the chosen code")
    args = parser.parse_args(argv)

    try:
        if "SIGNOFF_HEADER" in os.environ:
            folder = Path(os.environ["SIGNOFF_DIR"])
            part = Part(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], folder)
        else:
            folder = ROOT / "runs" / "trim"
            part = Part(*kit_files(folder, args.corner), folder)
        chosen, results = run_part(part)
    except (TesterError, ValueError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in results:
        print(f"{name} = {value:.6g}")
    if args.record:
        steps = " ".join(f"{code}:{offset * 1e3:+.3f}" for code, offset in chosen.measured)
        Path(args.record).parent.mkdir(parents=True, exist_ok=True)
        Path(args.record).write_text(f"trim_code = {chosen.code}\n"
                                     f"trim_residual_mv = {chosen.offset * 1e3:.4f}\n"
                                     f"search_mv = {steps}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
