"""The thd bench's post on made-up records with known harmonics."""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

import thd_post
from bauxite import measure, spicedata
from conftest import ROOT, write_wrdata

F0 = 10e3
PERIOD = 1 / F0
STEP = 50e-9
VREF = 1.2


def sines(t, amplitudes, phase=0.0):
    """VREF plus sum a_k sin(k w t + k phase) for {k: a_k}."""
    w = 2 * math.pi * F0
    return VREF + sum(a * np.sin(k * (w * t + phase)) for k, a in amplitudes.items())


def write_record(folder, vout, vin=None, periods=4, stop=5 * PERIOD, columns=None):
    """thd.txt as the deck writes it; vout and vin take the time vector."""
    t = np.linspace(0, stop, round(stop / STEP) + 1)
    vectors = {"v(vout)": vout(t), "v(vin)": (vin or (lambda t: sines(t, {1: 0.2})))(t),
               "thd_f0": F0, "thd_periods": periods}
    if columns is not None:
        vectors = {name: vectors[name] for name in columns}
    return write_wrdata(folder / "thd.txt", "time", t, vectors)


def db(ratio):
    return 20 * math.log10(ratio)


def test_known_harmonics(tmp_path):
    write_record(tmp_path, lambda t: sines(t, {1: 0.2, 2: 0.002, 3: 2e-4, 5: 1e-4}),
                 vin=lambda t: sines(t, {1: 0.2, 3: 2e-5}))
    found = dict(thd_post.figures(tmp_path))
    assert found["hd2_dbc"] == pytest.approx(-40.0, abs=0.02)
    assert found["hd3_dbc"] == pytest.approx(-60.0, abs=0.05)
    assert found["hd5_dbc"] == pytest.approx(db(5e-4), abs=0.05)
    assert found["hd4_dbc"] < -100
    assert found["thd_dbc"] == pytest.approx(db(math.sqrt(1e-4 + 1e-6 + 2.5e-7)), abs=0.02)
    assert found["fund_mv"] == pytest.approx(200.0, rel=1e-4)
    assert found["vin_thd_dbc"] == pytest.approx(-80.0, abs=0.1)
    assert found["thd_first_half_dbc"] == pytest.approx(found["thd_second_half_dbc"], abs=0.01)


def test_known_cubic(tmp_path):
    # x + c x^3 for x = A sin: HD3 = c A^3 / 4 against A + 3 c A^3 / 4
    a, c = 0.2, 0.5
    write_record(tmp_path, lambda t: VREF + (lambda x: x + c * x**3)(a * np.sin(2 * math.pi * F0 * t)))
    found = dict(thd_post.figures(tmp_path))
    fundamental = a + 0.75 * c * a**3
    assert found["fund_mv"] == pytest.approx(1e3 * fundamental, rel=1e-4)
    assert found["hd3_dbc"] == pytest.approx(db(c * a**3 / 4 / fundamental), abs=0.02)
    assert found["thd_dbc"] == pytest.approx(found["hd3_dbc"], abs=0.01)
    assert found["hd2_dbc"] < -100


@pytest.mark.parametrize("early, late", [(0.004, 0.002), (0.002, 0.004)])
def test_window_halves_in_order(tmp_path, early, late):
    # HD2 changes where it crosses zero, at the window's middle, 3 periods in
    middle = 3 * PERIOD
    write_record(tmp_path, lambda t: np.where(t < middle, sines(t, {1: 0.2, 2: early}), sines(t, {1: 0.2, 2: late})))
    found = dict(thd_post.figures(tmp_path))
    assert found["thd_first_half_dbc"] == pytest.approx(db(early / 0.2), abs=0.02)
    assert found["thd_second_half_dbc"] == pytest.approx(db(late / 0.2), abs=0.02)
    # the four periods see the mean of the two
    assert found["thd_dbc"] == pytest.approx(db(0.003 / 0.2), abs=0.02)


@pytest.mark.parametrize("periods", [3, 1, 0, 2.5])
def test_odd_or_too_few_periods_fail(tmp_path, periods):
    write_record(tmp_path, lambda t: sines(t, {1: 0.2, 2: 0.002}), periods=periods)
    with pytest.raises(measure.MeasureError, match="thd_periods"):
        thd_post.figures(tmp_path)


def test_record_shorter_than_the_window_fails(tmp_path):
    write_record(tmp_path, lambda t: sines(t, {1: 0.2}), stop=3.5 * PERIOD)
    with pytest.raises(measure.MeasureError, match="shorter than 4 periods"):
        thd_post.figures(tmp_path)


@pytest.mark.parametrize("dropped", ["v(vin)", "v(vout)", "thd_f0", "thd_periods"])
def test_missing_column_fails(tmp_path, dropped):
    names = [name for name in ("v(vout)", "v(vin)", "thd_f0", "thd_periods") if name != dropped]
    write_record(tmp_path, lambda t: sines(t, {1: 0.2}), columns=names)
    with pytest.raises(spicedata.SpiceDataError, match="no column"):
        thd_post.figures(tmp_path)


def test_garbled_record_fails(tmp_path):
    path = write_record(tmp_path, lambda t: sines(t, {1: 0.2}))
    lines = path.read_text().split("\n")
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(spicedata.SpiceDataError, match="not a number"):
        thd_post.figures(tmp_path)


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "thd_post.py")], env=env, capture_output=True,
                          text=True, timeout=60)


def test_post_prints_every_figure(tmp_path):
    write_record(tmp_path, lambda t: sines(t, {1: 0.2, 2: 0.002}))
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.strip().split("\n"))
    assert list(printed) == ["thd_dbc", "hd2_dbc", "hd3_dbc", "hd4_dbc", "hd5_dbc", "fund_mv", "vin_thd_dbc",
                             "thd_first_half_dbc", "thd_second_half_dbc"]
    assert float(printed["hd2_dbc"]) == pytest.approx(-40.0, abs=0.02)


def test_post_without_record_exits_non_zero(tmp_path):
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "thd_post" in done.stderr and "no such file" in done.stderr
