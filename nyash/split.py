# ----------------------------------------------------------------------------
# split.py : static bow of the closed loop, mismatch by device group
# ----------------------------------------------------------------------------

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from nyash import ngspice
from nyash.wavefile import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "bow.sp"
MID_SCALE = 0.45
AMPLITUDE = 0.2
ORDER = 3
WRITE = "wrdata bow.dat vin_node vout_node da_node db_node"
DRAWN = re.compile(r"^sky130_fd_pr__([np]fet_01v8(_lvt)?|res_high_po\w*|cap_mim_m3_1)$")


class SplitError(Exception):
    pass


# ---------------------------------------------------------------- device groups
# A group keeps its mismatch draws, every other device of the kit runs
# without. Core devices carry Magic's names, so they are told apart by model
# and gate.

def _core(pattern, gate=None):
    expression = re.compile(pattern)
    return lambda cell, name, nets, kind: (cell == "nyash_core" and bool(expression.match(kind))
                                           and (gate is None or nets[1] == gate))


def _named(cell, pattern):
    expression = re.compile(pattern, re.I)
    return lambda owner, name, nets, kind: owner == cell and bool(expression.match(name))


GROUPS = {
    "input":        _core(r"sky130_fd_pr__pfet_01v8_lvt$"),
    "tails":        _core(r"sky130_fd_pr__pfet_01v8$", "PB"),
    "degeneration": _core(r"sky130_fd_pr__res_high_po"),
    "mirror":       _named("nyash_amp", r"xmm\d"),
    "bleeder_fets": _named("nyash_amp", r"xmb[ab]$"),
    "bleeder_res":  _named("nyash_amp", r"xrb[ab]$"),
    "output":       _named("nyash_amp", r"xm(o|l)$"),
    "bias":         _named("nyash_bias", r"x"),
}


def _rest(*device):
    return not any(keep(*device) for keep in GROUPS.values())


# ---------------------------------------------------------------- netlist

def _logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def quiet(text, keep):
    """The netlist with every kit device outside keep wrapped without mismatch.

    keep(cell, name, nets, model) is true for devices that keep their draws.
    Each wrapped device gets a subcircuit of its own whose mismatch_factor is
    0; the kit evaluates mismatch_factor where the device is expanded, so the
    draws keep their order and the kept devices draw what they draw in full.
    """
    out, wrappers, cell, count = [], [], None, 0
    for line in _logical_lines(text):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            cell = words[1]
        elif head == ".ends":
            cell = None
        elif head.startswith("x") and cell is not None:
            model = next((word for word in words[1:] if DRAWN.match(word)), None)
            if model is not None:
                at = words.index(model)
                nets = words[1:at]
                if model.startswith(("sky130_fd_pr__nfet", "sky130_fd_pr__pfet")) and len(nets) != 4:
                    raise SplitError(f"{cell}.{words[0]}: {len(nets)} nets, a MOS device has 4")
                if not keep(cell, words[0], nets, model):
                    count += 1
                    wrapper = f"quiet_{count}"
                    pins = " ".join(f"n{index}" for index in range(len(nets)))
                    wrappers += [f".subckt {wrapper} {pins} mismatch_factor=0",
                                 " ".join(["xq", pins] + words[at:]), ".ends"]
                    line = " ".join([words[0]] + nets + [wrapper])
        out.append(line)
    if cell is not None:
        raise SplitError(f"subcircuit {cell} is not closed")
    return "\n".join(wrappers + out) + "\n", count


# ---------------------------------------------------------------- static harmonics

def harmonics(vin, vout, mid_scale=MID_SCALE, amplitude=AMPLITUDE, order=ORDER):
    """Offset and the second and third harmonics of a full-scale sine, from the
    error VOUT - VIN fitted as a polynomial in VIN - mid-scale.

    For e(u) = c0 + c1 u + c2 u^2 + c3 u^3 and u = A sin(wt), the second
    harmonic is -c2 A^2 / 2 cos(2wt) and the third -c3 A^3 / 4 sin(3wt); the
    amplitudes keep the signs of c2 and c3.
    """
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if vin.ndim != 1 or vin.shape != vout.shape:
        raise SplitError(f"VIN and VOUT must be 1-D and of one length, got {vin.shape}, {vout.shape}")
    if vin.size <= order + 2:
        raise SplitError(f"{vin.size} points cannot fit order {order} with a check")
    if not (np.isfinite(vin).all() and np.isfinite(vout).all()):
        raise SplitError("VIN or VOUT holds NaN or infinite values")
    if vin.min() > mid_scale - amplitude + 1e-3 or vin.max() < mid_scale + amplitude - 1e-3:
        raise SplitError(f"the sweep {vin.min():.3f} to {vin.max():.3f} V does not span "
                         f"{mid_scale} +/- {amplitude} V")
    c = np.polynomial.polynomial.polyfit(vin - mid_scale, vout - vin, order)
    h2 = c[2] * amplitude ** 2 / 2
    h3 = c[3] * amplitude ** 3 / 4 if order >= 3 else 0.0
    return {"offset_mv": c[0] * 1e3, "h2_uv": h2 * 1e6, "h3_uv": h3 * 1e6,
            "hd2_dbc": 20 * np.log10(max(abs(h2), 1e-15) / amplitude)}


def at_mid_scale(vin, value, mid_scale=MID_SCALE):
    vin = np.asarray(vin, dtype=float)
    if not vin.min() <= mid_scale <= vin.max():
        raise SplitError(f"mid-scale {mid_scale} V is outside the sweep")
    return float(np.interp(mid_scale, vin, np.asarray(value, dtype=float)))


# ---------------------------------------------------------------- runs

def read_bow(path):
    data = read_wrdata(path, ["vin_node", "vout_node", "da_node", "db_node"], scale="v-sweep")
    found = harmonics(data["vin_node"], data["vout_node"])
    found["db_da_mv"] = 1e3 * at_mid_scale(data["vin_node"], data["db_node"] - data["da_node"])
    return found


def run_group(folder, header, netlist_text, name, keep):
    text, wrapped = quiet(netlist_text, keep)
    cells = Path(folder) / f"cells_{name}.spice"
    cells.write_text(text)
    body = ngspice.bench_body(BENCH, {WRITE: WRITE.replace("bow.dat", f"bow_{name}.dat")})
    ngspice.run(folder, f"bow_{name}", ngspice.deck(f"Nyash static bow, mismatch in {name}",
                                                    header, cells, body))
    return read_bow(Path(folder) / f"bow_{name}.dat"), wrapped


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nyash.split",
                                     description="Static bow with mismatch in one device group at a time.")
    parser.add_argument("--groups", default="all," + ",".join(GROUPS) + ",rest,none")
    args = parser.parse_args(argv)

    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as error:
        print(f"error: {error.args[0]} is not set; run under signoff sim", file=sys.stderr)
        return 1

    keeps = dict(GROUPS, rest=_rest, all=lambda *device: True, none=lambda *device: False)
    try:
        for name in args.groups.split(","):
            if name not in keeps:
                raise SplitError(f"unknown group {name!r}")
            found, wrapped = run_group(folder, header, netlist, name, keeps[name])
            print(f"{name}: {wrapped} devices without mismatch", file=sys.stderr)
            print(f"{name}_h2_uv = {found['h2_uv']:.6g}")
            print(f"{name}_offset_mv = {found['offset_mv']:.6g}")
            if name == "all":
                print(f"all_db_da_mv = {found['db_da_mv']:.6g}")
                print(f"all_h3_uv = {found['h3_uv']:.6g}")
                print(f"all_hd2_dbc = {found['hd2_dbc']:.6g}")
    except (SplitError, ngspice.NgspiceError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
