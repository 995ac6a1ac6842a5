# ----------------------------------------------------------------------------
# test_post.py : tests of the sign-off post command line
# ----------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
PS = 1e-12
PERIOD = 100000           # ps, 10 MS/s
EDGE = 200                # ps
VDD = 1.8


def write_wrdata(path, columns):
    names = list(columns)
    with open(path, "w") as out:
        out.write("".join(f" {name:<15}" for name in names) + "\n")
        for row in zip(*columns.values()):
            out.write("".join(f"{value: .8e} " for value in row) + "\n")


def post(folder, *args, vdd=None):
    env = {key: value for key, value in os.environ.items()
           if key not in ("SIGNOFF_DIR", "SIGNOFF_VDD")}
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    if vdd is not None:
        env["SIGNOFF_VDD"] = vdd
    return subprocess.run([sys.executable, "-m", "nyash.post", *args], cwd=ROOT,
                          env=env, capture_output=True, text=True, timeout=60)


def figures(result):
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert all(re.fullmatch(r"\w+ = \S+", line) for line in lines), lines
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def failed(result):
    assert result.returncode != 0
    assert result.stdout == ""
    assert "error" in result.stderr
    return result.stderr


# ---------------------------------------------------------------- records

def track_hold(held, periods):
    """Clock high in track (output 0 V), low in hold (output held[k])."""
    clock_t, clock_v, out_t, out_v = [], [], [], []
    for k in range(periods):
        start = k * PERIOD
        fall = start + PERIOD // 2
        clock_t += [start, start + EDGE, fall, fall + EDGE]
        clock_v += [0.0, VDD, VDD, 0.0]
        out_t += [start, start + EDGE, fall, fall + 1000]
        out_v += [held[k - 1] if k else 0.0, 0.0, 0.0, held[k]]
    end = periods * PERIOD
    clock_t.append(end)
    clock_v.append(0.0)
    out_t.append(end)
    out_v.append(held[periods - 1])
    grid = np.union1d(np.union1d(clock_t, out_t), np.arange(0, end + 1, 5000))
    return {"time": grid * PS,
            "v(clk)": np.interp(grid, clock_t, clock_v),
            "v(vout)": np.interp(grid, out_t, out_v)}


def thd_columns(skip, samples, cycles):
    held = np.full(skip + samples + 1, 1.7)
    phase = 2 * np.pi * cycles * np.arange(samples) / samples + 0.2
    held[skip:skip + samples] = 0.9 + 0.8 * (np.sin(phase)
                                             + 10 ** -2.5 * np.sin(2 * phase + 0.3)
                                             + 10 ** -3 * np.sin(3 * phase + 1.1))
    return track_hold(held, skip + samples + 1)


def thd_record(path, skip=8, samples=64, cycles=31):
    write_wrdata(path, thd_columns(skip, samples, cycles))


THD_ARGS = ["thd", "--file", "thd.dat", "--clk", "clk", "--out", "vout",
            "--skip", "8", "--samples", "64", "--cycles", "31", "--delay", "40e-9"]
THD_EXPECTED = 10 * math.log10(10 ** -5 + 10 ** -6)


def hold_record(path, skip=8, samples=64, cycles=31):
    """THD record with hold nodes: H1 - H2 is 1.5 sin + 0.015 sin2 - 0.0075 sin3."""
    columns = thd_columns(skip, samples, cycles)
    phase = 2 * np.pi * cycles * np.arange(samples) / samples + 0.2
    periods = skip + samples + 1
    for name, wave in (("h1", np.sin(phase) + 0.015 * np.sin(2 * phase + 0.3)),
                       ("h2", -0.5 * np.sin(phase) + 0.0075 * np.sin(3 * phase + 1.1))):
        held = np.full(periods, 0.45)
        held[skip:skip + samples] = 0.45 + 0.1 * wave
        columns[f"v({name})"] = track_hold(held, periods)["v(vout)"]
    write_wrdata(path, columns)


HOLD_EXPECTED = 20 * math.log10(math.hypot(0.015, 0.0075) / 1.5)


# ---------------------------------------------------------------- thd

def test_thd(tmp_path):
    thd_record(tmp_path / "thd.dat")
    result = figures(post(tmp_path, *THD_ARGS, "--vdd", "1.8"))
    assert sorted(result) == ["thd_dbc", "thd_samples"]
    assert result["thd_dbc"] == pytest.approx(THD_EXPECTED, abs=0.1)
    assert result["thd_samples"] == 64


def test_thd_supply_from_environment(tmp_path):
    thd_record(tmp_path / "thd.dat")
    result = figures(post(tmp_path, *THD_ARGS, vdd="1.8"))
    assert result["thd_dbc"] == pytest.approx(THD_EXPECTED, abs=0.1)


def test_thd_without_supply(tmp_path):
    thd_record(tmp_path / "thd.dat")
    assert "SIGNOFF_VDD" in failed(post(tmp_path, *THD_ARGS))


@pytest.mark.parametrize("order", [("h1", "h2"), ("h2", "h1")])
def test_thd_hold(tmp_path, order):
    hold_record(tmp_path / "thd.dat")
    result = figures(post(tmp_path, *THD_ARGS, "--vdd", "1.8", "--hold", *order))
    assert sorted(result) == ["thd_dbc", "thd_hold_dbc", "thd_samples"]
    assert result["thd_dbc"] == pytest.approx(THD_EXPECTED, abs=0.1)
    assert result["thd_hold_dbc"] == pytest.approx(HOLD_EXPECTED, abs=0.1)


def test_thd_hold_missing_column(tmp_path):
    thd_record(tmp_path / "thd.dat")
    assert "no vector 'h2'" in failed(post(tmp_path, *THD_ARGS, "--vdd", "1.8",
                                           "--hold", "vout", "h2"))


def test_thd_hold_one_node(tmp_path):
    hold_record(tmp_path / "thd.dat")
    assert post(tmp_path, *THD_ARGS, "--vdd", "1.8", "--hold", "h1").returncode != 0


def test_thd_too_few_edges(tmp_path):
    thd_record(tmp_path / "thd.dat", samples=32, cycles=15)
    assert "needed" in failed(post(tmp_path, *THD_ARGS, "--vdd", "1.8"))


# ---------------------------------------------------------------- feedthrough

FEEDTHROUGH_ARGS = ["feedthrough", "--file", "ft.dat", "--in", "vin", "--out", "vout",
                    "--freq", "5e6", "--start", "1e-6", "--stop", "3e-6",
                    "--floor-freq", "3.7e6"]


def test_feedthrough(tmp_path):
    steps = np.random.default_rng(7).uniform(0.2e-9, 1.0e-9, 7000)
    t = np.concatenate([[0.0], np.cumsum(steps)])
    t = t[t <= 3.5e-6]
    amplitude = 0.8 * 10 ** (-65 / 20)
    drift = 2e-3 * (t / 1e-6) - 1e-3 * (t / 1e-6) ** 2
    write_wrdata(tmp_path / "ft.dat", {
        "time": t,
        "v(vin)": 0.9 + 0.8 * np.sin(2 * np.pi * 5e6 * t),
        "v(vout)": 0.9 + drift + amplitude * np.sin(2 * np.pi * 5e6 * t + 0.7)
                   + 0.8e-5 * np.sin(2 * np.pi * 3.7e6 * t)})
    result = figures(post(tmp_path, *FEEDTHROUGH_ARGS))
    assert sorted(result) == ["feedthrough_db", "floor_db"]
    assert result["feedthrough_db"] == pytest.approx(-65, abs=0.05)
    assert result["floor_db"] == pytest.approx(-100, abs=0.1)


# ---------------------------------------------------------------- settle

def settle_record(path, steps, tau=8e-9):
    """Hold edges at 0.5 us and 1.5 us, then exponential settling."""
    falls = np.array([500000, 1500000])
    clock_t = [0, 10000, 10200, 500000, 500200, 1010000, 1010200, 1500000, 1500200, 2500000]
    clock_v = [0, 0, VDD, VDD, 0, 0, VDD, VDD, 0, 0]
    grid = np.union1d(np.arange(0, 2500001, 2000),
                      np.concatenate([fall + 100 + np.arange(0, 1000) * 100 for fall in falls]))
    t = grid * PS
    v = np.full(t.size, 0.9)
    for fall, final, step in zip(falls, (1.1, 0.7), steps):
        edge = (fall + EDGE / 2) * PS
        after = t >= edge
        v[after] = final + step * np.exp(-(t[after] - edge) / tau)
    write_wrdata(path, {"time": t, "v(clk)": np.interp(grid, clock_t, clock_v), "v(vout)": v})


SETTLE_ARGS = ["settle", "--file", "settle.dat", "--clk", "clk", "--out", "vout",
               "--vdd", "1.8", "--delay", "40e-9", "--final", "300e-9", "400e-9"]


@pytest.mark.parametrize("steps", [(30e-3, -60e-3), (-60e-3, 30e-3)])
def test_settle(tmp_path, steps):
    settle_record(tmp_path / "settle.dat", steps)
    result = figures(post(tmp_path, *SETTLE_ARGS, "--edges", "2"))
    expected = [1e3 * abs(step) * math.exp(-5) for step in steps]
    assert sorted(result) == ["error_mv", "error_mv_edge1", "error_mv_edge2"]
    assert result["error_mv_edge1"] == pytest.approx(expected[0], rel=1e-3)
    assert result["error_mv_edge2"] == pytest.approx(expected[1], rel=1e-3)
    assert result["error_mv"] == pytest.approx(max(expected), rel=1e-3)


def test_settle_named_figure(tmp_path):
    settle_record(tmp_path / "settle.dat", (30e-3, -60e-3))
    result = figures(post(tmp_path, *SETTLE_ARGS, "--edges", "2", "--name", "vtrim_dev_mv"))
    assert sorted(result) == ["vtrim_dev_mv", "vtrim_dev_mv_edge1", "vtrim_dev_mv_edge2"]
    assert result["vtrim_dev_mv"] == pytest.approx(60 * math.exp(-5), rel=1e-3)


def test_settle_too_few_edges(tmp_path):
    settle_record(tmp_path / "settle.dat", (30e-3, -60e-3))
    assert "3 needed" in failed(post(tmp_path, *SETTLE_ARGS, "--edges", "3"))


# ---------------------------------------------------------------- powerdown

PHASES = np.array([0.45, 0.60, 0.31, 0.52, 0.38, 0.63, 0.27, 0.49])


def powerdown_record(path, pd_rise=1.47e-6, pd_fall=2.72e-6, asleep_ua=0.4, tau=100e-9,
                     step=10e-3):
    """Clock from 0.3 us, PD high between pd_rise and pd_fall, held output that
    settles exponentially after PD falls, 2 ns grid."""
    t = np.arange(0, 4.0e-6 + 1e-12, 2e-9)
    clock = np.where(((t - 0.3e-6) % 100e-9 < 50e-9) & (t >= 0.3e-6), VDD, 0.0)
    pd = np.where((t >= pd_rise) & (t < pd_fall), VDD, 0.0)
    hold = np.where(pd > 0, 0.0, VDD - clock)
    supply = np.where(pd > 0, asleep_ua, 900.0)
    supply[(t >= pd_rise) & (t < pd_rise + 0.2e-6)] = 50.0

    # held output: the phase value of the last sample, settling after wake
    falls = 0.35e-6 + 100e-9 * np.arange(37)
    index = np.maximum(np.searchsorted(falls, t, side="right") - 1, 0)
    settle = step * np.exp(-(falls[index] + 40e-9 - pd_fall) / tau)
    vout = PHASES[index % 8] + np.where(falls[index] > pd_fall, settle, 0.0)
    vout[pd > 0] = 0.002
    write_wrdata(path, {"time": t, "clk_pin": clock, "vout_node": vout, "pd_pin": pd,
                        "hold_pin": hold, "supply_ua": supply})


PD_ARGS = ["powerdown", "--file", "pd.dat", "--clk", "clk_pin", "--out", "vout_node",
           "--pd", "pd_pin", "--hold", "hold_pin", "--supply", "supply_ua", "--vdd", "1.8",
           "--after", "1e-6", "--delay", "40e-9", "--period", "8", "--tolerance", "0.25e-3"]


@pytest.mark.parametrize("tau, step, wake", [(100e-9, 10e-3, 0.37), (200e-9, 10e-3, 0.77),
                                             (100e-9, -10e-3, 0.37)])
def test_powerdown(tmp_path, tau, step, wake):
    powerdown_record(tmp_path / "pd.dat", tau=tau, step=step)
    result = figures(post(tmp_path, *PD_ARGS))
    assert result["pd_current_ua"] == pytest.approx(0.4, rel=1e-6)
    assert result["pd_vout_mv"] == pytest.approx(2.0, rel=1e-6)
    assert result["pd_hold_v"] == 0
    assert result["wake_us"] == pytest.approx(wake, abs=3e-3)
    assert result["wake_first_error_mv"] == pytest.approx(10 * math.exp(-70e-9 / tau), rel=1e-2)


def test_powerdown_reads_current_late(tmp_path):
    powerdown_record(tmp_path / "pd.dat", pd_rise=1.5e-6)
    result = figures(post(tmp_path, *PD_ARGS))
    assert result["pd_current_ua"] == pytest.approx(0.4, rel=1e-6)
    args = list(PD_ARGS)
    args[args.index("--after") + 1] = "0.1e-6"
    early = figures(post(tmp_path, *args))
    assert early["pd_current_ua"] > 2


@pytest.mark.parametrize("rise, fall, message", [
    (1.47e-6, 2.52e-6, "no whole clock period"),
    (2.72e-6, 1.47e-6, "must rise once and then fall once"),
    (0.95e-6, 2.72e-6, "reads before sleep, 8 needed"),
])
def test_powerdown_rejects(tmp_path, rise, fall, message):
    powerdown_record(tmp_path / "pd.dat", pd_rise=rise, pd_fall=fall)
    assert message in failed(post(tmp_path, *PD_ARGS))


def test_powerdown_never_settles(tmp_path):
    powerdown_record(tmp_path / "pd.dat", tau=2e-6)
    assert "nothing settled" in failed(post(tmp_path, *PD_ARGS))


# ---------------------------------------------------------------- failures

def test_missing_run_folder_variable(tmp_path):
    thd_record(tmp_path / "thd.dat")
    assert "SIGNOFF_DIR" in failed(post(None, *THD_ARGS, "--vdd", "1.8"))


def test_missing_file(tmp_path):
    assert "thd.dat" in failed(post(tmp_path, *THD_ARGS, "--vdd", "1.8"))


@pytest.mark.parametrize("damage, message", [
    (lambda lines: lines[:-1] + [lines[-1].split()[0]], "holds 1 values"),
    (lambda lines: lines[:5] + [lines[5].replace("e", "x", 1)] + lines[6:], "not a number"),
    (lambda lines: [lines[0].replace("v(vout)", "v(hold)")] + lines[1:], "no vector 'vout'"),
])
def test_garbled_file(tmp_path, damage, message):
    thd_record(tmp_path / "thd.dat")
    lines = (tmp_path / "thd.dat").read_text().splitlines()
    (tmp_path / "thd.dat").write_text("\n".join(damage(lines)) + "\n")
    assert message in failed(post(tmp_path, *THD_ARGS, "--vdd", "1.8"))


def test_bad_arguments(tmp_path):
    thd_record(tmp_path / "thd.dat")
    assert post(tmp_path, "thd", "--file", "thd.dat").returncode != 0
    assert post(tmp_path, "noise", "--file", "thd.dat").returncode != 0
