# ----------------------------------------------------------------------------
# noise.py : hold-noise split by device group
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
from itertools import takewhile
from pathlib import Path

from nyash.ngspice import number

TOTAL = "onoise_total"
GROUPS = ("input", "loads", "second", "bias", "trim", "other")
CELL_GROUPS = {"xcore": "input", "xamp": "second", "xbias": "bias", "xtrim": "trim"}
LOAD_NETS = {"xdut.da", "xdut.db"}
TOLERANCE = 0.01
LINE = re.compile(r"^(\S+) = (\S+)$")


class NoiseError(Exception):
    pass


# ---------------------------------------------------------------- split file

def _entry(line):
    match = LINE.match(line.strip())
    if not match:
        return None
    try:
        value = number(match.group(2))
    except ValueError:
        return None
    return (match.group(1).lower(), value) if value >= 0 else None


def read_split(path):
    """Every 'name = value' line that `print all` wrote for a noise plot."""
    if not path.is_file():
        raise NoiseError(f"{path}: no such file")
    values = {}
    for count, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip():
            continue
        entry = _entry(line)
        if entry is None or entry[0] in values:
            raise NoiseError(f"{path}:{count}: cannot use line {line!r}")
        values[entry[0]] = entry[1]
    return values


def sources(values, path):
    """The total and each noise source's integrated output noise.

    A name that extends another by one more field ('.id', '_thermal') is a
    component of that source and is left out, so each source counts once.
    """
    if values.get(TOTAL, 0) <= 0:
        raise NoiseError(f"{path}: no {TOTAL}, or it is zero")
    names = {name for name in values if name[:len(TOTAL) + 1] in (TOTAL + ".", TOTAL + "_")}
    stray = [name for name in values if name != TOTAL and name not in names
             and not name.startswith("inoise")]
    if stray:
        raise NoiseError(f"{path}: unexpected vectors {stray[:3]}")
    found = {}
    for name in names:
        cuts = [i for i in range(len(TOTAL) + 2, len(name)) if name[i] in "._"]
        if not any(name[:i] in names for i in cuts):
            found[name[len(TOTAL) + 1:]] = values[name]
    return values[TOTAL], found


# ---------------------------------------------------------------- netlist

def _lines(path):
    joined, control = [], False
    for line in path.read_text(errors="replace").lower().splitlines():
        line = line.strip()
        if line.startswith(".control"):
            control = True
        if control:
            control = not line.startswith(".endc")
            continue
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def read_netlist(paths):
    """Ports and instances (nodes, cell) of each subcircuit; '' is the deck's top."""
    cells = {"": ([], {})}
    for path in paths:
        if not path.is_file():
            raise NoiseError(f"{path}: no such file")
        scope = ""
        for line in _lines(path):
            tokens = line.split()
            head = tokens[0]
            if head == ".subckt":
                if len(tokens) < 2 or tokens[1] in cells:
                    raise NoiseError(f"{path}: cannot use {line!r}")
                ports = takewhile(lambda token: "=" not in token and token != "params:", tokens[2:])
                cells[tokens[1]] = (list(ports), {})
                scope = tokens[1]
            elif head.startswith(".ends"):
                scope = ""
            elif head[0] in "xm":
                positional = list(takewhile(lambda token: "=" not in token, tokens))
                cells[scope][1][head] = (positional[1:-1], positional[-1])
    return cells


def nodes(path, cells):
    """Nets of the instance at path, each named from the top level."""
    nets, prefix, scope = {}, "", ""
    for depth, name in enumerate(path):
        found, cell = cells[scope][1].get(name, ([], None))
        if not found:
            raise NoiseError(f"{'.'.join(path)}: no instance {name} in "
                             f"{scope or 'the deck'}, so its nets are unknown")
        if depth == len(path) - 1:
            return [nets.get(node, prefix + node) for node in found]
        ports = cells.get(cell, (None,))[0]
        if ports is None or len(ports) != len(found):
            raise NoiseError(f"{'.'.join(path)}: subcircuit {cell} of {name} is missing "
                             f"or has other ports")
        nets = {port: nets.get(node, prefix + node) for port, node in zip(ports, found)}
        prefix += name + "."
        scope = cell


def kit_instance(path, cells):
    """Path cut at the first instance of a kit device that the netlists do not hold.

    Magic extracts a poly resistor as the kit's width-named wrapper
    (sky130_fd_pr__res_high_po_2p85), whose noise source sits one level
    deeper than under the schematic's sky130_fd_pr__res_high_po.
    """
    scope = ""
    for depth, name in enumerate(path):
        cell = cells[scope][1].get(name, ([], None))[1]
        if cell not in cells:
            kit = cell is not None and cell.startswith("sky130_fd_pr__")
            return path[:depth + 1] if kit else path
        scope = cell
    return path


def drain(path, cells):
    """Net of the first node of the instance at path, named from the top level."""
    return nodes(path, cells)[0]


# ---------------------------------------------------------------- groups

def device(source):
    """Kind letter and instance path of a source (m.xdut.xamp.xmba.msky130_...).

    The last field of a hierarchical name is the element inside the kit's
    device subcircuit, so the instance is the path above it.
    """
    fields = source.split(".")
    if len(fields) == 1:
        return source[0], fields
    if len(fields) < 3 or len(fields[0]) != 1 or not all(fields):
        raise NoiseError(f"cannot group noise source {source!r}")
    return fields[0], fields[1:-1]


def load_sources(instances, cells):
    """Source nets of the amplifier's load devices (drain at DA or DB), rails left out.

    A resistor on one of these nets degenerates a load, so it counts as a load.
    """
    rails = set(nodes(["xdut"], cells)[:2])
    found = set()
    for kind, path in instances:
        if kind == "m" and path[:2] == ["xdut", "xamp"]:
            nets = nodes(path, cells)
            if nets[0] in LOAD_NETS:
                found.add(nets[2])
    return found - rails


def group(kind, path, cells, sources=frozenset()):
    if len(path) < 2 or path[0] != "xdut":
        return "other"
    name = CELL_GROUPS.get(path[1], "other")
    if name != "second":
        return name
    nets = nodes(path, cells)
    if kind == "m" and nets[0] in LOAD_NETS:
        return "loads"
    if kind == "r" and sources.intersection(nets):
        return "loads"
    return name


def split(path, cells):
    """Total, rms of each group and (group, mean square) of each device, in V."""
    total, found = sources(read_split(path), path)
    instances = [(kind, kit_instance(path, cells)) for kind, path in map(device, found)]
    loads = load_sources(instances, cells)
    devices = {}
    for (kind, instance), value in zip(instances, found.values()):
        name = ".".join(instance)
        square = devices.get(name, (None, 0.0))[1]
        devices[name] = (group(kind, instance, cells, loads), square + value ** 2)

    groups = {}
    for name in GROUPS:
        squares = [square for member, square in devices.values() if member == name]
        if not squares or sum(squares) <= 0:
            raise NoiseError(f"{path}: group {name} has no device with noise")
        groups[name] = math.sqrt(sum(squares))

    # quadrature check
    overall = math.sqrt(sum(value ** 2 for value in groups.values()))
    if abs(overall / total - 1) > TOLERANCE:
        raise NoiseError(f"{path}: groups add up to {1e6 * overall:.6g} uV, "
                         f"{TOTAL} is {1e6 * total:.6g} uV")
    return total, groups, devices


def _largest(label, devices):
    print(f"{label}: largest devices", file=sys.stderr)
    ranked = sorted(devices.items(), key=lambda item: item[1][1], reverse=True)
    for name, (member, square) in ranked[:10]:
        print(f"  {name:<32} {member:<7} {1e6 * math.sqrt(square):9.3f} uV", file=sys.stderr)


# ---------------------------------------------------------------- command line

def figures(args):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise NoiseError("SIGNOFF_DIR is not set, so the run folder is unknown")
    folder = Path(folder)
    cells = read_netlist([folder / args.cells, folder / args.deck])

    found = []
    for prefix, name in (("noise", args.split), ("hump", args.hump)):
        total, groups, devices = split(folder / name, cells)
        _largest(name, devices)
        found.append((f"{prefix}_uv", 1e6 * total))
        found += [(f"{prefix}_{member}_uv", 1e6 * value) for member, value in groups.items()]
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nyash.noise",
                                     description="Print the hold-noise split by device "
                                     "group from files in $SIGNOFF_DIR.")
    parser.add_argument("--split", required=True, help="print all of the whole-band plot")
    parser.add_argument("--hump", required=True, help="print all of the 100 to 200 MHz plot")
    parser.add_argument("--cells", default="cells.spice")
    parser.add_argument("--deck", default="run.sp")
    args = parser.parse_args(argv)
    try:
        lines = [f"{name} = {value:.6g}" for name, value in figures(args)]
    except (NoiseError, OSError) as error:
        print(f"nyash.noise: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
