"""The thd static bench's post on made-up DC transfers with known harmonics."""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

import thd_static_post
from bauxite import measure
from conftest import ROOT, write_wrdata

VREF = 1.2
A = 0.2


def db(ratio):
    return 20 * math.log10(ratio)


def sweep(transfer, start=0.95, stop=1.45, step=5e-3):
    vin = np.linspace(start, stop, round((stop - start) / step) + 1)
    return vin, transfer(vin - VREF) + VREF


def write_record(folder, transfer, columns=None, **kwargs):
    vin, vout = sweep(transfer, **kwargs)
    vectors = {"v(vout)": vout, "v(vin)": vin, "thd_vref": VREF, "thd_amplitude": A}
    if columns is not None:
        vectors = {name: vectors[name] for name in columns}
    return write_wrdata(folder / "thd_static.txt", "v-sweep", vin, vectors)


@pytest.mark.parametrize("a2", [1e-2, -1e-2])
def test_known_square(a2):
    # g x + a2 x^2 for x = A sin: HD2 = a2 A^2 / 2 against g A, either sign
    vin, vout = sweep(lambda x: 0.5 * x + a2 * x**2, step=1e-3)
    out, slope = thd_static_post.static_thd(vin, vout, VREF, A)
    assert out.amplitudes[0] == pytest.approx(0.5 * A, rel=1e-4)
    assert db(out.amplitudes[1] / out.amplitudes[0]) == pytest.approx(db(abs(a2) * A / 2 / 0.5), abs=0.05)
    assert out.thd_dbc == pytest.approx(db(abs(a2) * A), abs=0.05)
    assert slope == pytest.approx(0.5, rel=1e-4)


def test_known_cubic_through_the_post(tmp_path):
    # x - c x^3: HD3 = c A^3 / 4 against A - 3 c A^3 / 4; the slope at VREF is 1
    c = 0.5
    write_record(tmp_path, lambda x: x - c * x**3)
    found = dict(thd_static_post.figures(tmp_path))
    fundamental = A - 0.75 * c * A**3
    assert found["static_hd3_dbc"] == pytest.approx(db(c * A**3 / 4 / fundamental), abs=0.05)
    assert found["static_hd2_dbc"] < -100
    assert found["static_thd_dbc"] == pytest.approx(found["static_hd3_dbc"], abs=0.05)
    assert found["static_gain"] == pytest.approx(1.0, rel=1e-3)


def test_a_sweep_short_of_the_sine_fails():
    vin, vout = sweep(lambda x: x, start=1.05, stop=1.45)
    with pytest.raises(measure.MeasureError, match="does not hold"):
        thd_static_post.static_thd(vin, vout, VREF, A)


@pytest.mark.parametrize("edit", ["reversed", "nan", "short"])
def test_a_garbled_transfer_fails(edit):
    vin, vout = sweep(lambda x: x)
    if edit == "reversed":
        vin, vout = vin[::-1], vout[::-1]
    elif edit == "nan":
        vout[40] = np.nan
    else:
        vin, vout = vin[:2], vout[:2]
    with pytest.raises(measure.MeasureError):
        thd_static_post.static_thd(vin, vout, VREF, A)


def test_a_record_without_its_amplitude_fails(tmp_path):
    write_record(tmp_path, lambda x: x, columns=["v(vout)", "v(vin)", "thd_vref"])
    with pytest.raises(Exception, match="thd_amplitude"):
        thd_static_post.figures(tmp_path)


def test_the_post_fails_without_its_record(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "thd_static_post.py")], capture_output=True,
                          text=True, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode != 0 and "thd_static" in done.stderr
