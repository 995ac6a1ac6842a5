# ----------------------------------------------------------------------------
# merge.py : parallel fingers of an extracted netlist merged
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

from nyash import ngspice

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
MIM = re.compile(r"sky130_fd_pr__cap_mim_\w+$")
RES = re.compile(r"sky130_fd_pr__res_\w+$")
WRAPPED = re.compile(r"(sky130_fd_pr__res_\w+_po)_(\d+)p(\d+)$")
SUMMED = ("w", "ad", "as", "pd", "ps")
REVERSED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class MergeError(Exception):
    pass


def _parameters(words, line_number):
    found = OrderedDict()
    for word in words:
        key, equals, value = word.partition("=")
        if not equals:
            raise MergeError(f"line {line_number}: {word!r} is not key=value")
        try:
            found[key.lower()] = ngspice.number(value)
        except ValueError:
            raise MergeError(f"line {line_number}: {word!r} has no number") from None
    return found


def _format(value):
    return f"{value:.6g}"


# ---------------------------------------------------------------- merge

def merge(text):
    """Extracted netlist with each transistor's fingers, each capacitor's units
    and each resistor's parallel bodies as one instance.

    Fingers merge when they share gate, body, model and length, with drain and
    source in either order. Width, junction areas and perimeters add, and nf
    counts the fingers, so the kit's per-finger binning and its mismatch, which
    scales with the total width, are kept. Resistor bodies merge when they
    share both ends (in either order), body, model, width and length, and
    mult and m count them, as in the schematics. A resistor comes out as the
    kit's base device with its width, because ngspice ignores m on the kit's
    width-named wrapper (sky130_fd_pr__res_high_po_2p85) when mult is given
    as well. Devices with every terminal on one net (the dummies) are
    dropped. Everything else passes through unchanged.
    """
    lines = text.splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise MergeError("no .subckt line")
    out, groups = [], OrderedDict()
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not words or words[0][0] not in "Xx":
            out.append(line)
            continue
        model = next((index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__")), None)
        if model is None:
            raise MergeError(f"line {number}: instance without a kit model")
        nodes, name = words[1:model], words[model]
        parameters = _parameters(words[model + 1:], number)
        if MOS.match(name):
            if len(nodes) != 4:
                raise MergeError(f"line {number}: transistor with {len(nodes)} nodes")
            drain, gate, source, body = nodes
            if len({drain, gate, source, body}) == 1:
                continue
            if "w" not in parameters or "l" not in parameters:
                raise MergeError(f"line {number}: transistor without w and l")
            key = ("mos", name, tuple(sorted((drain, source))), gate, body, parameters["l"])
        elif MIM.match(name):
            if len(nodes) != 2:
                raise MergeError(f"line {number}: capacitor with {len(nodes)} nodes")
            if nodes[0] == nodes[1]:
                continue
            key = ("mim", name, tuple(nodes), parameters.get("w"), parameters.get("l"))
        elif RES.match(name):
            if len(nodes) != 3:
                raise MergeError(f"line {number}: resistor with {len(nodes)} nodes")
            if len(set(nodes)) == 1:
                continue
            wrapped = WRAPPED.match(name)
            if wrapped:
                name = wrapped.group(1)
                parameters["w"] = float(f"{wrapped.group(2)}.{wrapped.group(3)}")
            if "l" not in parameters or "w" not in parameters:
                raise MergeError(f"line {number}: resistor without w and l")
            key = ("res", name, tuple(sorted(nodes[:2])), nodes[2], parameters["l"], parameters["w"])
            parameters.pop("mult", None)
        else:
            out.append(line)
            continue
        if key not in groups:
            groups[key] = {"nodes": nodes, "name": name, "count": 0,
                           "parameters": OrderedDict(), "at": len(out)}
            out.append(None)
        group = groups[key]
        group["count"] += int(parameters.pop("m", 1)) * int(parameters.pop("nf", 1))
        swapped = key[0] == "mos" and nodes[0] != group["nodes"][0]
        for key_name, value in parameters.items():
            if key[0] == "mos" and key_name in SUMMED:
                if swapped:
                    key_name = REVERSED.get(key_name, key_name)
                group["parameters"][key_name] = group["parameters"].get(key_name, 0) + value
            else:
                group["parameters"].setdefault(key_name, value)

    for index, (key, group) in enumerate(groups.items()):
        parameters = " ".join(f"{name}={_format(value)}" for name, value in group["parameters"].items())
        count = {"mos": "nf", "mim": "m", "res": "mult"}[key[0]]
        suffix = f" m={group['count']}" if key[0] == "res" else ""
        out[group["at"]] = (f"XM{index} {' '.join(group['nodes'])} {group['name']} "
                            f"{parameters} {count}={group['count']}{suffix}")
    return "\n".join(line for line in out if line is not None) + "\n"


# ---------------------------------------------------------------- coupling

def ground_coupling(text, below, ground):
    """Coupling capacitors under `below` farads split to `ground` at both ends.

    Each net keeps its total wiring capacitance; only the coupling between two
    nets other than `ground` is lost. Suits a block whose nets are static
    while the macro runs.
    """
    lines = text.splitlines()
    heads = [line.split() for line in lines if line.lower().startswith(".subckt")]
    if not heads:
        raise MergeError("no .subckt line")
    if not any(ground in head[2:] for head in heads):
        raise MergeError(f"{ground} is not a port of the subcircuit")
    out, lumped = [], OrderedDict()
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not words or words[0][0] not in "Cc":
            out.append(line)
            continue
        if len(words) != 4:
            raise MergeError(f"line {number}: capacitor {line!r} is not 'name a b value'")
        try:
            value = ngspice.number(words[3])
        except ValueError:
            raise MergeError(f"line {number}: {words[3]!r} is no capacitance") from None
        if ground in words[1:3] or value >= below:
            out.append(line)
            continue
        for net in words[1:3]:
            lumped[net] = lumped.get(net, 0.0) + value
    ends = [index for index, line in enumerate(out) if line.lower().startswith(".ends")]
    if not ends:
        raise MergeError("no .ends line")
    end = ends[-1]
    added = [f"Cg{index} {net} {ground} {value:.6g}" for index, (net, value) in enumerate(lumped.items())]
    return "\n".join(out[:end] + added + out[end:]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nyash.merge")
    parser.add_argument("netlist")
    parser.add_argument("--out", required=True)
    parser.add_argument("--ground-below", type=float, metavar="FARADS",
                        help="split coupling capacitors under this value to the ground net")
    parser.add_argument("--ground", default="VSS", help="ground net for --ground-below")
    args = parser.parse_args(argv)
    try:
        text = merge(Path(args.netlist).read_text())
        if args.ground_below is not None:
            text = ground_coupling(text, args.ground_below, args.ground)
    except (MergeError, OSError) as error:
        print(f"nyash.merge: error: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
