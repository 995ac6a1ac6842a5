# ----------------------------------------------------------------------------
# ngspice.py : bench decks built around a sign-off header and netlist
# ----------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?$", re.I)
SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NgspiceError(Exception):
    pass


# ---------------------------------------------------------------- numbers

def number(text):
    """A SPICE number with its scale suffix (10u, 2.5k, 1meg)."""
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    suffix = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * SCALE[suffix]


# ---------------------------------------------------------------- decks

def bench_body(path, replace=None):
    """A bench without its title line, includes made absolute, lines replaced.

    Each key of replace must match exactly one whole line of the bench.
    """
    path = Path(path)
    if not path.is_file():
        raise NgspiceError(f"{path}: no such bench")
    lines = path.read_text().splitlines()
    for old, new in (replace or {}).items():
        if lines.count(old) != 1:
            raise NgspiceError(f"{path}: expected one line '{old}'")
        lines[lines.index(old)] = new
    body = []
    for line in lines[1:]:
        match = re.match(r"\.include\s+(\S+)", line)
        if match and not match.group(1).startswith("/"):
            line = f".include {ROOT / match.group(1)}"
        body.append(line)
    return body


def deck(title, header, netlist, body, temp=None, vdd=None):
    lines = [f"* {title}", f".include {header}"]
    if temp is not None:
        lines.append(f".temp {temp}")
    if vdd is not None:
        lines.append(f".param vdd={vdd}")
    lines.append(f".include {netlist}")
    return "\n".join(lines + list(body) + [""])


# ---------------------------------------------------------------- runs

def figures(text):
    """Every 'name = number' line of an ngspice log."""
    found = {}
    for match in re.finditer(r"^(\w+)\s+=\s+(\S+)\s*$", text, re.M):
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            pass
    return found


def run(folder, name, text):
    """Run one deck in folder; its log is name.log. Returns the standard output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                            text=True, stdin=subprocess.DEVNULL)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*Error", log, re.M):
        raise NgspiceError(f"ngspice failed in {folder / name}.sp, see {name}.log")
    return result.stdout


def require(found, names, where):
    missing = [name for name in names if name not in found]
    if missing:
        raise NgspiceError(f"{where} has no {', '.join(missing)}")
    return [found[name] for name in names]
