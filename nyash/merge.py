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
    """Extracted netlist with each transistor's fingers and each capacitor's units as one instance.

    Fingers merge when they share gate, body, model and length, with drain and
    source in either order. Width, junction areas and perimeters add, and nf
    counts the fingers, so the kit's per-finger binning and its mismatch, which
    scales with the total width, are kept. Devices with every terminal on one
    net (the dummies) are dropped. Everything else passes through unchanged.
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
        count = "nf" if key[0] == "mos" else "m"
        out[group["at"]] = (f"XM{index} {' '.join(group['nodes'])} {group['name']} "
                            f"{parameters} {count}={group['count']}")
    return "\n".join(line for line in out if line is not None) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nyash.merge")
    parser.add_argument("netlist")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        text = merge(Path(args.netlist).read_text())
    except (MergeError, OSError) as error:
        print(f"nyash.merge: error: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
