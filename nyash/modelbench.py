# ----------------------------------------------------------------------------
# modelbench.py : model parameters from block runs, model against transistors
# ----------------------------------------------------------------------------

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from nyash import fit, measure, model, ngspice
from nyash.wavefile import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

PROBE_CURRENT     = 10e-6         # track.sp, into H1
TRIM_CODES        = (32, 40)      # track.sp, trim step
MAIN_FREQUENCY    = 5e6           # the feedthrough row's input
FT_FREQUENCY_LINE = ".param f_in   = 5meg"
FT_WINDOW         = (0.95e-6, 2.95e-6)
FT_FILE           = "ft.dat"


class BenchError(Exception):
    pass


# ---------------------------------------------------------------- runs

class Corner:
    """The sign-off header, netlist and run folder of one corner."""

    def __init__(self):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                     "SIGNOFF_VDD", "SIGNOFF_CORNER") if name not in os.environ]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set: the model bench runs under signoff")
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.name = os.environ["SIGNOFF_CORNER"]
        try:
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        except ValueError:
            raise BenchError(f"SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}") from None

    def run(self, bench, name, replace=None):
        body = ngspice.bench_body(bench, replace)
        text = ngspice.deck(f"Nyash model bench, {name}", self.header, self.netlist, body)
        return ngspice.figures(ngspice.run(self.folder, name, text))

    def data(self, file, names, scale="time"):
        return read_wrdata(self.folder / file, names, scale)


# ---------------------------------------------------------------- block runs

def track_runs(corner):
    found = corner.run(BENCHES / "model" / "track.sp", "track")
    low, high = ngspice.require(found, [f"vtrim_code{code}" for code in TRIM_CODES],
                                corner.folder / "track.log")
    trim_step = (high - low) / (TRIM_CODES[1] - TRIM_CODES[0])

    dc = corner.data("track_dc.dat", ["vin_node", "vout_node"], "v-sweep")
    gain, offset = fit.dc_transfer(dc["vin_node"], dc["vout_node"], model.MID_SCALE)
    probe = corner.data("track_probe.dat", ["vin_node", "h1_node"], "v-sweep")
    resistance = fit.switch_resistance(probe["vin_node"], probe["h1_node"], PROBE_CURRENT,
                                       model.MID_SCALE)

    columns = ["h1_re", "h1_im", "h2_re", "h2_im", "out_re", "out_im"]
    runs = []
    for file in ("track_dm.dat", "track_cm.dat"):
        data = corner.data(file, columns, "frequency")
        runs.append([fit.complex_column(data, name) for name in ("h1", "h2", "out")])
    differential, common_mode = fit.amplifier_gains(*runs)
    return dict(gain=gain, offset=offset, trim_step=trim_step, switch_resistance=resistance,
                frequencies=[float(f) for f in data["frequency"]],
                differential_gain=[[g.real, g.imag] for g in differential],
                common_mode_gain=[[g.real, g.imag] for g in common_mode])


def hold_runs(corner):
    found = corner.run(BENCHES / "model" / "hold.sp", "hold")
    leak_h1, leak_h2, amplifier = ngspice.require(
        found, ("leak_h1_pa", "leak_h2_pa", "amp_noise_uv"), corner.folder / "hold.log")

    probes = []
    for file in ("hold_probe1.dat", "hold_probe2.dat"):
        data = corner.data(file, ["h1_re", "h1_im", "h2_re", "h2_im"], "frequency")
        index = int(np.argmin(np.abs(data["frequency"] - MAIN_FREQUENCY)))
        if not math.isclose(data["frequency"][index], MAIN_FREQUENCY, rel_tol=1e-6):
            raise BenchError(f"{file} has no point at {MAIN_FREQUENCY:.6g} Hz")
        probes.append([fit.complex_column(data, name)[index] for name in ("h1", "h2")])
    capacitance = fit.capacitance_matrix(*probes, MAIN_FREQUENCY)
    return dict(hold_capacitance=capacitance.tolist(), leakage=[leak_h1 * 1e-12, leak_h2 * 1e-12],
                amplifier_noise=amplifier * 1e-6)


def ktc_run(corner):
    found = corner.run(BENCHES / "noise.sp", "ktc")
    return dict(ktc_noise=ngspice.require(found, ("ktc_uv",), corner.folder / "ktc.log")[0] * 1e-6)


def pedestal_run(corner, found):
    """Held output less the track transfer and droop, from the other parameters."""
    corner.run(BENCHES / "model" / "pedestal.sp", "pedestal")
    data = corner.data("pedestal.dat", ["clk_pin", "vin_node", "vout_node"])
    levels, held = fit.held_levels(data["time"], data["clk_pin"], data["vin_node"],
                                   data["vout_node"], corner.vdd / 2, model.READ_DELAY)
    return fit.pedestal(levels, held, found.gain, found.offset, model.MID_SCALE,
                        model.droop_rate(found), model.READ_DELAY)


def coupling_read(corner):
    netlist = Path(corner.netlist).read_text()
    return dict(input_coupling=fit.coupling(netlist, "nyash_core", "VIN", ["H1", "H2"]))


def transistor_feedthrough(corner, frequency):
    """The feedthrough bench on the transistors, at one input frequency."""
    name = "feedthrough" if frequency == MAIN_FREQUENCY else f"feedthrough_{frequency / 1e6:g}mhz"
    corner.run(BENCHES / "feedthrough.sp", name, {FT_FREQUENCY_LINE: f".param f_in   = {frequency:.6g}"})
    data = corner.data(FT_FILE, ["vin_node", "vout_node"])
    amplitudes = [measure.sine_amplitude(data["time"], data[node], frequency, *FT_WINDOW)
                  for node in ("vin_node", "vout_node")]
    return measure.feedthrough_db(amplitudes[1], amplitudes[0])


# ---------------------------------------------------------------- bench

def parameters(corner):
    runs = {"folder": str(corner.folder),
            "decks": "benches/model/track.sp hold.sp pedestal.sp, benches/noise.sp",
            "coupling": f"nyash_core in {corner.netlist}"}
    found = model.Parameters(corner=corner.name, runs=runs, pedestal=[0.0], **track_runs(corner),
                             **hold_runs(corner), **ktc_run(corner), **coupling_read(corner))
    found.pedestal = pedestal_run(corner, found)
    return found


def figures(found, transistor_db):
    model_db = model.feedthrough_db(found, MAIN_FREQUENCY)
    sndr, thd = model.record_figures(found)
    h1, h2 = model.hold_node_gains(found)
    differential, common_mode = model.amplifier_gains(found, MAIN_FREQUENCY)
    capacitance = np.asarray(found.hold_capacitance)
    return [
        ("feedthrough_db", model_db),
        ("transistor_feedthrough_db", transistor_db),
        ("feedthrough_error_db", abs(model_db - transistor_db)),
        ("sndr_db", sndr),
        ("thd_dbc", thd),
        ("record_samples", model.RECORD_SIZE),
        ("gain", found.gain),
        ("offset_mv", found.offset * 1e3),
        ("trim_step_mv", found.trim_step * 1e3),
        ("switch_ohm", found.switch_resistance[0]),
        ("switch_tau_ps", model.switch_time_constant(found, model.MID_SCALE) * 1e12),
        ("c_h1_pf", capacitance[0, 0] * 1e12),
        ("c_h2_pf", capacitance[1, 1] * 1e12),
        ("c_h1_h2_ff", -capacitance[0, 1] * 1e15),
        ("c_vin_h1_ff", found.input_coupling[0] * 1e15),
        ("c_vin_h2_ff", found.input_coupling[1] * 1e15),
        ("h1_per_vin_db", 20 * math.log10(abs(h1))),
        ("h1_minus_h2_per_vin_db", 20 * math.log10(abs(h1 - h2))),
        ("differential_gain", abs(differential)),
        ("common_mode_gain_db", 20 * math.log10(abs(common_mode))),
        ("pedestal_mid_mv", found.pedestal[0] * 1e3),
        ("droop_uv_per_us", model.droop_rate(found)),
        ("ktc_uv", found.ktc_noise * 1e6),
        ("amplifier_noise_uv", found.amplifier_noise * 1e6),
    ]


def _format(value):
    if isinstance(value, int):
        return str(value)
    if not math.isfinite(value):
        raise BenchError(f"figure is {value}")
    return f"{value:.6g}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nyash.modelbench")
    parser.add_argument("--frequencies", default="",
                        help="more feedthrough frequencies in Hz, comma-separated")
    args = parser.parse_args(argv)

    try:
        extra = [float(text) for text in args.frequencies.split(",") if text.strip()]
        corner = Corner()
        found = parameters(corner)
        found.save(corner.folder / "model_parameters.json")
        lines = figures(found, transistor_feedthrough(corner, MAIN_FREQUENCY))

        rows = []
        for frequency in extra:
            transistor = transistor_feedthrough(corner, frequency)
            rows.append((frequency, transistor, model.feedthrough_db(found, frequency)))
        if rows:
            table = ["frequency_mhz transistor_db model_db"]
            table += [f"{f / 1e6:g} {t:.3f} {m:.3f}" for f, t, m in rows]
            (corner.folder / "feedthrough_sweep.txt").write_text("\n".join(table) + "\n")
        text = "\n".join(f"{name} = {_format(value)}" for name, value in lines)
    except (BenchError, fit.FitError, ngspice.NgspiceError, ValueError, OSError,
            np.linalg.LinAlgError) as error:
        print(f"nyash.modelbench: error: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
