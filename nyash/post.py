# ----------------------------------------------------------------------------
# post.py : sign-off post steps for the Nyash benches
# ----------------------------------------------------------------------------

import argparse
import math
import os
import sys
from pathlib import Path

from nyash import measure
from nyash.wavefile import read_wrdata


# The power-down current is read over whole clock periods that end at least
# 5 ns before PD falls, so that the charge of the PD edge is not counted.
PD_GUARD = 5e-9


class PostError(Exception):
    pass


# ---------------------------------------------------------------- run folder

def _run_file(name):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise PostError("SIGNOFF_DIR is not set, so the run folder is unknown")
    return Path(folder) / name


def _supply(args):
    if args.vdd is not None:
        return args.vdd
    text = os.environ.get("SIGNOFF_VDD")
    if not text:
        raise PostError("no supply voltage, give --vdd or set SIGNOFF_VDD")
    try:
        return float(text)
    except ValueError:
        raise PostError(f"SIGNOFF_VDD is not a number: {text!r}") from None


def _hold_edges(args, data):
    edges = measure.crossings(data["time"], data[args.clock], _supply(args) / 2, "fall")
    print(f"{args.file}: {edges.size} falling edges of {args.clock}", file=sys.stderr)
    return edges


# ---------------------------------------------------------------- subcommands

def thd(args):
    names = [args.clock, args.output] + (args.hold or [])
    data = read_wrdata(_run_file(args.file), names)
    edges = _hold_edges(args, data)
    needed = args.skip + args.samples
    if edges.size < needed:
        raise PostError(f"{args.file}: {edges.size} falling edges, {needed} needed")

    times = edges[args.skip:needed] + args.delay
    reads = measure.sample_at(data["time"], data[args.output], times)
    figures = [("thd_dbc", measure.coherent_thd_db(reads, args.cycles))]

    # held difference at the same reads
    if args.hold:
        first, second = args.hold
        held = measure.sample_at(data["time"], data[first] - data[second], times)
        figures.append(("thd_hold_dbc", measure.coherent_thd_db(held, args.cycles)))
    return figures + [("thd_samples", args.samples)]


def feedthrough(args):
    if args.floor_freq == args.freq:
        raise PostError("--floor-freq must differ from --freq")
    data = read_wrdata(_run_file(args.file), [args.input, args.output])
    time = data["time"]
    window = (args.start, args.stop)

    amp_in = measure.sine_amplitude(time, data[args.input], args.freq, *window)
    amp_out = measure.sine_amplitude(time, data[args.output], args.freq, *window)
    amp_floor = measure.sine_amplitude(time, data[args.output], args.floor_freq, *window,
                                       others=(args.freq,))
    print(f"{args.file}: input {amp_in:.6g} V, output {amp_out:.6g} V, "
          f"floor {amp_floor:.6g} V", file=sys.stderr)
    return [("feedthrough_db", measure.feedthrough_db(amp_out, amp_in)),
            ("floor_db", measure.feedthrough_db(amp_floor, amp_in))]


def settle(args):
    data = read_wrdata(_run_file(args.file), [args.clock, args.output])
    edges = _hold_edges(args, data)
    if edges.size < args.edges:
        raise PostError(f"{args.file}: {edges.size} falling edges, {args.edges} needed")

    errors = measure.settling_errors(data["time"], data[args.output],
                                     edges[:args.edges], args.delay, args.final)
    figures = [(args.name, 1e3 * errors.max())]
    figures += [(f"{args.name}_edge{number}", 1e3 * error)
                for number, error in enumerate(errors, start=1)]
    return figures


def powerdown(args):
    names = [args.clock, args.output, args.pd, args.hold, args.supply]
    data = read_wrdata(_run_file(args.file), names)
    time = data["time"]
    half = _supply(args) / 2

    # one power-down pulse
    rises = measure.crossings(time, data[args.pd], half, "rise")
    falls = measure.crossings(time, data[args.pd], half, "fall")
    if rises.size != 1 or falls.size != 1 or not rises[0] < falls[0]:
        raise PostError(f"{args.file}: {args.pd} must rise once and then fall once, "
                        f"it rises {rises.size} and falls {falls.size} times")
    asleep, wake = rises[0], falls[0]

    # asleep, over whole clock periods
    edges = _hold_edges(args, data)
    inside = edges[(edges >= asleep + args.after) & (edges <= wake - PD_GUARD)]
    if inside.size < 2:
        raise PostError(f"{args.file}: no whole clock period from {1e6 * args.after:.3g} us "
                        f"after {args.pd} rises to its fall")
    start, stop = inside[0], inside[-1]
    current = measure.window_mean(time, data[args.supply], start, stop)
    vout = measure.window_mean(time, data[args.output], start, stop)
    hold = data[args.hold][(time >= start) & (time <= stop)].max()

    # awake
    wake_s, errors = measure.wake_time(time, data[args.output], edges, args.delay, asleep,
                                       wake, args.period, args.tolerance)
    print(f"{args.file}: current from {1e6 * start:.4g} to {1e6 * stop:.4g} us; errors "
          "after wake (mV) " + " ".join(f"{1e3 * error:.3f}" for error in errors),
          file=sys.stderr)
    return [("pd_current_ua", current), ("pd_vout_mv", 1e3 * vout), ("pd_hold_v", hold),
            ("wake_us", 1e6 * wake_s), ("wake_first_error_mv", 1e3 * errors[0])]


# ---------------------------------------------------------------- command line

def _count(text):
    value = int(text)
    if value < 0:
        raise argparse.ArgumentTypeError(f"must not be negative, got {value}")
    return value


def _positive(text):
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError(f"must be 1 or more, got {value}")
    return value


def _parser():
    parser = argparse.ArgumentParser(prog="python3 -m nyash.post",
                                     description="Print bench figures from a "
                                     "wrdata file in $SIGNOFF_DIR.")
    commands = parser.add_subparsers(dest="command", required=True)

    # thd
    command = commands.add_parser("thd", help="held-sample THD")
    command.set_defaults(handler=thd)
    command.add_argument("--file", required=True)
    command.add_argument("--clk", dest="clock", required=True)
    command.add_argument("--out", dest="output", required=True)
    command.add_argument("--vdd", type=float, help="default: $SIGNOFF_VDD")
    command.add_argument("--skip", type=_count, required=True)
    command.add_argument("--samples", type=_positive, required=True)
    command.add_argument("--cycles", type=_positive, required=True)
    command.add_argument("--delay", type=float, required=True)
    command.add_argument("--hold", nargs=2, metavar=("H1", "H2"),
                         help="hold nodes, adds the THD of H1 - H2")

    # feedthrough
    command = commands.add_parser("feedthrough", help="hold feedthrough")
    command.set_defaults(handler=feedthrough)
    command.add_argument("--file", required=True)
    command.add_argument("--in", dest="input", required=True)
    command.add_argument("--out", dest="output", required=True)
    command.add_argument("--freq", type=float, required=True)
    command.add_argument("--start", type=float, required=True)
    command.add_argument("--stop", type=float, required=True)
    command.add_argument("--floor-freq", type=float, required=True)

    # settle
    command = commands.add_parser("settle", help="settling error after hold edges")
    command.set_defaults(handler=settle)
    command.add_argument("--file", required=True)
    command.add_argument("--clk", dest="clock", required=True)
    command.add_argument("--out", dest="output", required=True)
    command.add_argument("--vdd", type=float, help="default: $SIGNOFF_VDD")
    command.add_argument("--delay", type=float, required=True)
    command.add_argument("--final", type=float, nargs=2, required=True,
                         metavar=("BEGIN", "END"))
    command.add_argument("--edges", type=_positive, required=True)
    command.add_argument("--name", default="error_mv", help="figure name, in mV")

    # powerdown
    command = commands.add_parser("powerdown", help="power-down current and wake time")
    command.set_defaults(handler=powerdown)
    command.add_argument("--file", required=True)
    command.add_argument("--clk", dest="clock", required=True)
    command.add_argument("--out", dest="output", required=True)
    command.add_argument("--pd", required=True)
    command.add_argument("--hold", required=True)
    command.add_argument("--supply", required=True, help="supply current in uA")
    command.add_argument("--vdd", type=float, help="default: $SIGNOFF_VDD")
    command.add_argument("--after", type=float, required=True,
                         help="current read from this long after PD rises, s")
    command.add_argument("--delay", type=float, required=True)
    command.add_argument("--period", type=_positive, required=True,
                         help="samples after which the input repeats")
    command.add_argument("--tolerance", type=float, required=True, help="V")
    return parser


def _format(value):
    if isinstance(value, int):
        return str(value)
    if not math.isfinite(value):
        raise PostError(f"figure is {value}")
    return f"{value:.6g}"


def main(argv=None):
    args = _parser().parse_args(argv)
    try:
        lines = [f"{name} = {_format(value)}" for name, value in args.handler(args)]
    except (PostError, ValueError, OSError) as error:
        print(f"nyash.post {args.command}: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
