# ----------------------------------------------------------------------------
# datasheet_plots.py : draws the datasheet curves from sign-off runs
# ----------------------------------------------------------------------------

import argparse
import csv
import re
import shlex
import sys
import tomllib
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

# The script is run as doc/datasheet_plots.py, so the project root is put on
# the path by hand to reach the nyash package.
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nyash import measure, post, sweep               # noqa: E402
from nyash.wavefile import read_wrdata               # noqa: E402

CONFIG     = ROOT / "signoff" / "nyash.toml"
LIMITS     = ROOT / "signoff" / "nyash.limits.toml"
RUN        = ROOT / "build" / "signoff" / "nyash" / "spec"
TRIM_CURVE = ROOT / "build" / "signoff" / "trim_curve" / "spec" / "offset"
RECORD     = ROOT / "doc" / "records" / "feedthrough_sweep.txt"
MADE_BY    = "made by doc/datasheet_plots.py"
SIZE       = (6.4, 4.0)
DPI        = 100
SETTLE_NS  = 150
SETTLE_MV  = 1.0
FLOOR_DBC  = -130


class PlotError(Exception):
    pass


# ---------------------------------------------------------------- sign-off run

def read_values(path):
    if not path.is_file():
        raise PlotError(f"{path}: no such file (run make signoff first)")
    rows = {}
    with path.open(newline="") as file:
        reader = csv.DictReader(file)
        if not {"row", "where", "value"} <= set(reader.fieldnames or []):
            raise PlotError(f"{path}: header lacks row, where or value")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise PlotError(f"{path}: row {line.get('row')!r} holds "
                                f"{line.get('value')!r}, not a number") from None
            rows.setdefault(line["row"], []).append((line["where"], value))
    return rows


def spec_row(row):
    """A row of the locked limits or, for an own row, of the configuration."""
    for path in (LIMITS, CONFIG):
        for spec in tomllib.loads(path.read_text()).get("spec", []):
            if spec["name"] == row:
                return spec
    raise PlotError(f"{LIMITS} and {CONFIG}: no row {row}")


def limit(row, bound):
    spec = spec_row(row)
    if bound not in spec:
        raise PlotError(f"row {row} has no {bound} limit")
    return float(spec[bound])


def listed(values, row, where):
    for place, value in values.get(row, []):
        if place == where:
            return value
    raise PlotError(f"{RUN / 'values.csv'}: no figure of row {row} at {where}")


def worst(values, row):
    """Place and value of the row's worst figure, judged by its limit."""
    if row not in values:
        raise PlotError(f"{RUN / 'values.csv'}: no row {row}")
    pick = max if "max" in spec_row(row) else min
    return pick(values[row], key=lambda item: item[1])


def typical_and_worst(values, row, bench):
    """tt and the row's worst corner, if another, with their run folders."""
    corner, _ = worst(values, row)
    corners = ["tt"] if corner == "tt" else ["tt", corner]
    return corners, [RUN / bench / name for name in corners]


def post_arguments(bench):
    """The bench's first post command in the configuration, parsed by nyash.post."""
    for entry in tomllib.loads(CONFIG.read_text())["bench"]:
        if entry["name"] == bench and "post" in entry:
            words = shlex.split(entry["post"].split("&&")[0])
            return post._parser().parse_args(words[3:])
    raise PlotError(f"{CONFIG}: bench {bench} has no post command")


def supply(folder):
    deck = folder / "run.sp"
    if not deck.is_file():
        raise PlotError(f"{deck}: no such file")
    match = re.search(r"^\.param vdd=(\S+)", deck.read_text(), re.M)
    if not match:
        raise PlotError(f"{deck}: no .param vdd line")
    return float(match.group(1))


def netlist_kind(folders):
    """How the macro was netlisted in every run folder given."""
    extracted = []
    for folder in folders:
        cells = folder / "cells.spice"
        if not cells.is_file():
            raise PlotError(f"{cells}: no such file")
        extracted.append("nyash_core, extracted" in cells.read_text()[:2000])
    if all(extracted):
        return "macro with the extracted core"
    if not any(extracted):
        return "macro from the schematics"
    raise PlotError(f"runs in {folders[0].parent} mix extracted and schematic cores")


def hold_edges(folder, args):
    data = read_wrdata(folder / args.file, [args.clock, args.output])
    edges = measure.crossings(data["time"], data[args.clock], supply(folder) / 2, "fall")
    return data["time"], data[args.output], edges


def log_figures(path):
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    found = {}
    for name, text in re.findall(r"^(\w+)\s+=\s+(\S+)\s*$", path.read_text(), re.M):
        try:
            found[name] = float(text)
        except ValueError:
            raise PlotError(f"{path}: {name} = {text!r} is not a number") from None
    return found


def same_figure(mine, printed, what):
    # The post steps print six significant digits.
    if float(f"{mine:.6g}") != printed:
        raise PlotError(f"{what}: {mine:.6g} from the waveform, {printed:g} in values.csv")


# ---------------------------------------------------------------- drawing

def new_chart(columns=1, **options):
    return plt.subplots(1, columns, figsize=SIZE, dpi=DPI, **options)


def save(chart, out, name, source):
    chart.text(0.01, 0.01, f"{source}; {MADE_BY}", fontsize=6.5, color="0.35")
    chart.tight_layout(rect=(0, 0.04, 1, 1))
    path = out / name
    chart.savefig(path, dpi=DPI)
    plt.close(chart)
    print(f"wrote {path} ({path.stat().st_size // 1024} kB)")


# ---------------------------------------------------------------- spectrum

def spectrum(out):
    values = read_values(RUN / "values.csv")
    args = post_arguments("thd")
    corners, folders = typical_and_worst(values, "thd", "thd")

    chart, axes = new_chart()
    shift = 0.03 * (np.arange(len(corners)) - (len(corners) - 1) / 2)
    for name, folder, offset, colour in zip(corners, folders, shift, ("C0", "C3")):
        time, vout, edges = hold_edges(folder, args)
        used = edges[args.skip:args.skip + args.samples]
        if used.size < args.samples:
            raise PlotError(f"{folder / args.file}: {edges.size} hold edges, "
                            f"{args.skip + args.samples} needed")
        held = measure.sample_at(time, vout, used + args.delay)
        thd = measure.coherent_thd_db(held, args.cycles)
        printed = listed(values, "thd", name)
        same_figure(thd, printed, f"THD at {name}")

        power = measure._bin_powers(held, args.cycles)
        dbc = 10 * np.log10(np.maximum(power / power[args.cycles], 1e-30))
        rate = 1 / np.diff(used).mean()
        bins = np.arange(1, power.size)
        freq_mhz = bins * rate / args.samples / 1e6 + offset
        axes.vlines(freq_mhz, FLOOR_DBC, dbc[bins], colors=colour, linewidth=1.2)
        axes.plot(freq_mhz, dbc[bins], "o", color=colour, markersize=3,
                  label=f"{name}: THD {printed:.2f} dBc")

    for order, index in ((2, 2 * args.cycles), (3, 3 * args.cycles)):
        index %= args.samples
        index = min(index, args.samples - index)
        frequency = index * rate / args.samples / 1e6
        axes.annotate(f"H{order}", (frequency, -55), ha="center", fontsize=8)

    axes.set_xlim(0, rate / 2e6 + 0.1)
    axes.set_ylim(FLOOR_DBC, 10)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("bin power (dBc)")
    axes.set_title(f"Held-sample spectrum, {args.samples} samples at "
                   f"{rate / 1e6:.0f} MS/s, DC left out", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(loc="upper left", fontsize=8)
    source = (f"signoff run, thd bench, {' and '.join(corners)}; "
              f"{netlist_kind(folders)}")
    save(chart, out, "datasheet_spectrum.png", source)


# ---------------------------------------------------------------- settling

def settling(out):
    values = read_values(RUN / "values.csv")
    args = post_arguments("settle")
    band = limit("settling", "max")
    corners, folders = typical_and_worst(values, "settling", "settle")
    begin, end = args.final

    chart, axes = new_chart(len(corners), sharey=True, squeeze=False)
    for name, folder, panel in zip(corners, folders, axes[0]):
        time, vout, edges = hold_edges(folder, args)
        if edges.size < args.edges:
            raise PlotError(f"{folder / args.file}: {edges.size} hold edges, "
                            f"{args.edges} needed")
        edges = edges[:args.edges]
        errors = measure.settling_errors(time, vout, edges, args.delay, args.final)
        printed = listed(values, "settling", name)
        same_figure(1e3 * errors.max(), printed, f"settling at {name}")

        panel.axhspan(-band, band, color="0.88", label=f"+/-{band:g} mV")
        for number, edge in enumerate(edges, start=1):
            final = measure._window_mean(time, vout, edge + begin, edge + end)
            shown = (time >= edge) & (time <= edge + SETTLE_NS * 1e-9)
            panel.plot(1e9 * (time[shown] - edge), 1e3 * (vout[shown] - final),
                       linewidth=1, label=f"edge {number}")
        panel.axvline(1e9 * args.delay, color="k", linestyle="--", linewidth=0.8)
        panel.annotate(f"{1e9 * args.delay:.0f} ns", (1e9 * args.delay, 0.9 * SETTLE_MV),
                       xytext=(3, 0), textcoords="offset points", fontsize=8)
        panel.set_xlim(0, SETTLE_NS)
        panel.set_ylim(-SETTLE_MV, SETTLE_MV)
        panel.set_xlabel("time after hold edge (ns)")
        panel.set_title(f"{name}: {printed:.3g} mV at {1e9 * args.delay:.0f} ns",
                        fontsize=10)
        panel.grid(alpha=0.3)

    axes[0][0].set_ylabel(f"VOUT - mean at {1e9 * begin:.0f}-{1e9 * end:.0f} ns (mV)")
    axes[0][-1].legend(loc="lower right", fontsize=7)
    source = f"signoff run, settle bench, {' and '.join(corners)}; {netlist_kind(folders)}"
    save(chart, out, "datasheet_settling.png", source)


# ---------------------------------------------------------------- trim

def trim_curve():
    folders = sorted(TRIM_CURVE.glob("tt_trim_code_*"))
    if len(folders) < 2:
        raise PlotError(f"{TRIM_CURVE}: fewer than two trim codes (run signoff sim "
                        f"signoff/nyash.toml offset --corner tt --samples 0 "
                        f"--at trim_code=0,8,...,63 --out build/signoff/trim_curve)")
    points = []
    for folder in folders:
        if ".param MC_MM_SWITCH=0" not in (folder / "run.sp").read_text():
            raise PlotError(f"{folder}: the run holds mismatch")
        found = log_figures(folder / "run.log")
        if "offset_mv" not in found:
            raise PlotError(f"{folder / 'run.log'}: no offset_mv")
        code = float(folder.name.removeprefix("tt_trim_code_"))
        points.append((code, found["offset_mv"]))
    return np.array(sorted(points)).T, folders


def trimmed_offsets(values):
    folders = sorted(RUN.glob("trim/tt_sample_*"),
                     key=lambda folder: int(folder.name.rsplit("_", 1)[1]))
    if not folders:
        raise PlotError(f"{RUN / 'trim'}: no sample folders")
    samples = []
    for folder in folders:
        number = int(folder.name.rsplit("_", 1)[1])
        found = log_figures(folder / "command.log")
        extremes = {name: value for name, value in found.items()
                    if re.fullmatch(r"offset_\d+v_\d+c_mv", name)}
        if len(extremes) != 4 or "offset_worst_mv" not in found:
            raise PlotError(f"{folder / 'command.log'}: expected four offsets "
                            f"and offset_worst_mv")
        worst_mv = max(abs(value) for value in extremes.values())
        if abs(worst_mv - found["offset_worst_mv"]) > 1e-4:
            raise PlotError(f"{folder / 'command.log'}: offset_worst_mv does not "
                            f"match its four offsets")
        same_figure(found["offset_worst_mv"],
                    listed(values, "offset_trimmed", f"tt sample {number}"),
                    f"trimmed offset of sample {number}")
        if samples and extremes.keys() != samples[0][1].keys():
            raise PlotError(f"{folder / 'command.log'}: other extremes than sample "
                            f"{samples[0][0]}")
        samples.append((number, extremes))
    return samples, folders


def extreme_label(name):
    volts, hundredths, temp = re.fullmatch(r"offset_(\d)(\d+)v_(\d+)c_mv", name).groups()
    return f"{volts}.{hundredths} V, {temp} C"


def trim(out):
    values = read_values(RUN / "values.csv")
    (codes, offsets), curve_folders = trim_curve()
    samples, sample_folders = trimmed_offsets(values)
    bound = limit("offset_trimmed", "max")

    chart, (left, right) = new_chart(2)
    left.plot(codes, offsets, "o-", markersize=4)
    left.axhline(0, color="k", linewidth=0.6)
    left.set_xlabel("trim code")
    left.set_ylabel("output offset (mV)")
    left.set_title("(a) untrimmed, tt, no mismatch", fontsize=10)
    left.grid(alpha=0.3)

    numbers = np.array([number for number, _ in samples])
    for index, name in enumerate(sorted(samples[0][1])):
        right.plot(numbers + 0.15 * (index - 1.5), [extremes[name] for _, extremes in samples],
                   "o", markersize=3.5, label=extreme_label(name))
    right.axhline(bound, color="r", linestyle="--", linewidth=0.9, label=f"+/-{bound:g} mV")
    right.axhline(-bound, color="r", linestyle="--", linewidth=0.9)
    right.set_ylim(-1.3 * bound, 1.8 * bound)
    right.xaxis.get_major_locator().set_params(integer=True)
    right.set_xlabel("mismatch sample")
    right.set_ylabel("trimmed offset (mV)")
    worst_mv = max(abs(value) for _, extremes in samples for value in extremes.values())
    right.set_title(f"(b) trimmed, worst {worst_mv:.2f} mV", fontsize=10)
    right.grid(alpha=0.3)
    right.legend(loc="upper center", fontsize=6, ncol=3, columnspacing=0.8,
                 handletextpad=0.2)

    source = (f"(a) signoff sim trim_curve, offset bench; (b) signoff run, trim bench; "
              f"{netlist_kind(curve_folders + sample_folders)}")
    save(chart, out, "datasheet_trim.png", source)


# ---------------------------------------------------------------- feedthrough

def read_record(path):
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    comments = [line.lstrip("#").strip() for line in path.read_text().splitlines()
                if line.lstrip().startswith("#")]
    commands = [re.match(r"Command: (make [\w-]+)", line) for line in comments]
    commands = [match.group(1) for match in commands if match]
    if not commands:
        raise PlotError(f"{path}: no comment line 'Command: make ...' naming the run")
    try:
        data = np.array(sweep.read_feedthrough(path))
    except sweep.SweepError as error:
        raise PlotError(str(error)) from None
    if len(data) < 2 or not np.isfinite(data).all() or (np.diff(data[:, 0]) <= 0).any():
        raise PlotError(f"{path}: needs two or more finite rows in rising frequency")
    return commands[0], data.T


def feedthrough(out, record):
    run, (freq_mhz, transistor_db, model_db) = read_record(record)
    required = limit("feedthrough", "max")
    stretch = limit("feedthrough_stretch", "max")

    chart, axes = new_chart()
    axes.plot(freq_mhz, transistor_db, "o-", markersize=4, label="transistors, extracted core")
    axes.plot(freq_mhz, model_db, "s--", markersize=4, label="Python model")
    axes.axhline(required, color="r", linewidth=1, label=f"limit {required:g} dB")
    axes.axhline(stretch, color="r", linestyle=":", linewidth=1,
                 label=f"stretch {stretch:g} dB")
    lowest = min(transistor_db.min(), model_db.min(), stretch)
    axes.set_ylim(10 * np.floor(lowest / 10) - 5, max(required + 10, transistor_db.max() + 5))
    axes.set_xlabel("input frequency (MHz)")
    axes.set_ylabel("hold feedthrough (dB)")
    axes.set_title("Hold feedthrough, full-scale input", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(loc="center right", fontsize=8)
    source = f"record {record.name} ({run}, tt); extracted core and Python model"
    save(chart, out, "datasheet_feedthrough.png", source)


# ---------------------------------------------------------------- output noise

def noise(out):
    values = read_values(RUN / "values.csv")
    ceiling = limit("output_noise", "max")
    corners, folders = typical_and_worst(values, "output_noise", "hold_noise")

    chart, axes = new_chart()
    for name, folder in zip(corners, folders):
        data = read_wrdata(folder / "noise_density.dat", ["onoise_spectrum"], scale="frequency")
        frequency, density = data["frequency"], data["onoise_spectrum"]
        total = np.sqrt(np.trapezoid(density ** 2, frequency))
        printed = listed(values, "output_noise", name)
        # The density file holds 20 points a decade, so its own integral is
        # only checked to 2 % against the figure that .noise integrated.
        if abs(1e6 * total / printed - 1) > 0.02:
            raise PlotError(f"{folder}: density integrates to {1e6 * total:.4g} uV, "
                            f"values.csv holds {printed:g} uV")
        axes.loglog(frequency, 1e9 * density, linewidth=1.2,
                    label=f"{name}: {printed:.0f} uV rms")
    axes.set_xlim(1e5, 1e10)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("VOUT noise density in hold (nV/rtHz)")
    axes.set_title(f"Output noise in hold, estimate from .noise (limit {ceiling:g} uV rms)",
                   fontsize=10)
    axes.grid(alpha=0.3, which="both")
    axes.legend(loc="lower left", fontsize=8)
    source = f"signoff run, hold_noise bench, {' and '.join(corners)}; {netlist_kind(folders)}"
    save(chart, out, "datasheet_noise.png", source)


# ---------------------------------------------------------------- command line

def main():
    plots = {"spectrum": spectrum, "settling": settling, "trim": trim,
             "feedthrough": feedthrough, "noise": noise}
    parser = argparse.ArgumentParser(description="Draw the datasheet curves into doc/.")
    parser.add_argument("plots", nargs="*", metavar="PLOT",
                        help=f"any of {', '.join(plots)} (default all)")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for the PNGs")
    parser.add_argument("--record", type=Path, default=RECORD,
                        help="feedthrough sweep record")
    args = parser.parse_args()
    unknown = sorted(set(args.plots) - set(plots))
    if unknown:
        parser.error(f"no plot named {', '.join(unknown)}")
    if not args.out.is_dir():
        parser.error(f"{args.out} is not a folder")

    failed = 0
    for name in args.plots or plots:
        try:
            if name == "feedthrough":
                feedthrough(args.out, args.record)
            else:
                plots[name](args.out)
        except (PlotError, ValueError, OSError, KeyError) as error:
            plt.close("all")
            print(f"datasheet_plots {name}: error: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
