import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import ac_post
import lin_post
import overload_post
import step_post
import tran_post
from bauxite import measure, post, spicedata
from conftest import ROOT, write_wrdata


def lowpass(f, f0, q):
    s = 1j * f / f0
    return 1 / (1 + s / q + s**2)


def write_ac(folder, corners, qs):
    f = np.logspace(3, 6.5, 701)
    for ratio in ac_post.RATIOS:
        vin = 0.5 - 0.1j
        write_wrdata(folder / f"ac_r{ratio:g}.txt", "frequency", f,
                     {"v(vout)": vin * lowpass(f, corners[ratio], qs[ratio]), "v(vin)": np.full(len(f), vin)})


def test_ac_post_known_corners(tmp_path):
    corners = {ratio: 200e3 * ratio for ratio in ac_post.RATIOS}
    corners[0.1] *= 1.02
    qs = dict.fromkeys(ac_post.RATIOS, 1 / math.sqrt(2))
    qs[0.5] = 0.75
    write_ac(tmp_path, corners, qs)
    found = dict(ac_post.figures(tmp_path))
    assert found["fc_top_khz"] == pytest.approx(200, rel=2e-3)
    assert found["dc_gain_db"] == pytest.approx(0, abs=1e-3)
    # Q = 0.75 also moves fc at r = 0.5, by 7 %, so that ratio sets the tracking error
    assert found["q_err_pct"] == pytest.approx(100 * (0.75 * math.sqrt(2) - 1), rel=1e-3)
    assert found["q_r0p1"] == pytest.approx(0.7071, rel=1e-3)


@pytest.mark.parametrize("off", [0.1, 0.2])
def test_ac_post_tracking_worst_in_either_ratio(tmp_path, off):
    corners = {ratio: 200e3 * ratio for ratio in ac_post.RATIOS}
    corners[off] *= 0.97
    write_ac(tmp_path, corners, dict.fromkeys(ac_post.RATIOS, 1 / math.sqrt(2)))
    found = dict(ac_post.figures(tmp_path))
    assert found["fc_tracking_err_pct"] == pytest.approx(3.0, abs=0.02)
    assert found["q_err_pct"] == pytest.approx(0, abs=0.05)


def test_ac_post_missing_file_fails(tmp_path):
    write_ac(tmp_path, {ratio: 200e3 * ratio for ratio in ac_post.RATIOS}, dict.fromkeys(ac_post.RATIOS, 0.7071))
    (tmp_path / "ac_r0.2.txt").unlink()
    with pytest.raises(spicedata.SpiceDataError, match="no such file"):
        ac_post.figures(tmp_path)


def write_lin(folder, bends):
    vd = np.linspace(-0.3, 0.3, 61)
    for ratio in lin_post.RATIOS:
        gm = 25e-6 * ratio
        write_wrdata(folder / f"lin_r{ratio:g}.txt", "v-sweep", vd, {"i(vout)": -gm * (vd + bends[ratio] * vd**3 / 0.09)})


@pytest.mark.parametrize("bent", [0.1, 1.0])
def test_lin_post_worst_ratio(tmp_path, bent):
    bends = dict.fromkeys(lin_post.RATIOS, 0.0)
    bends[bent] = 0.05
    write_lin(tmp_path, bends)
    found = dict(lin_post.figures(tmp_path))
    # the cubic c u^3 on the grid u leaves c (1 - k) at the ends, against a slope of 1 + c k
    u = np.linspace(-1, 1, 61)
    k = np.sum(u**4) / np.sum(u**2)
    assert found["gm_lin_err_pct"] == pytest.approx(100 * 0.05 * (1 - k) / (1 + 0.05 * k), rel=1e-6)
    other = 1.0 if bent == 0.1 else 0.1
    assert found[f"gm_lin_err_r{lin_post.tag(other)}_pct"] == pytest.approx(0, abs=1e-6)
    assert found["gm_r1_us"] == pytest.approx(-25 * (1 + 0.05 * k if bent == 1.0 else 1), rel=1e-6)


def test_lin_post_short_sweep_fails(tmp_path):
    vd = np.linspace(-0.2, 0.2, 41)
    for ratio in lin_post.RATIOS:
        write_wrdata(tmp_path / f"lin_r{ratio:g}.txt", "v-sweep", vd, {"i(vout)": 1e-6 * vd})
    with pytest.raises(measure.MeasureError, match="does not span"):
        lin_post.figures(tmp_path)


def write_lin_differential(folder, bends, gm_top=25e-6):
    """Differential output current i(voutp) - i(voutn), with a cubic bend at each ratio."""
    vd = np.linspace(-0.3, 0.3, 121)
    for ratio in lin_post.RATIOS:
        gm = gm_top * ratio
        write_wrdata(folder / f"lin_r{ratio:g}.txt", "v-sweep", vd, {"iout": gm * (vd + bends[ratio] * vd**3 / 0.09)})


@pytest.mark.parametrize("bent", [0.1, 1.0])
def test_lin_post_differential_worst_ratio(tmp_path, bent):
    bends = dict.fromkeys(lin_post.RATIOS, 0.0)
    bends[bent] = 0.02
    write_lin_differential(tmp_path, bends)
    found = dict(lin_post.figures(tmp_path, lin_post.DIFFERENTIAL))
    u = np.linspace(-1, 1, 121)
    k = np.sum(u**4) / np.sum(u**2)
    assert found["gm_lin_err_pct"] == pytest.approx(100 * 0.02 * (1 - k) / (1 + 0.02 * k), rel=1e-6)
    other = 1.0 if bent == 0.1 else 0.1
    assert found[f"gm_lin_err_r{lin_post.tag(other)}_pct"] == pytest.approx(0, abs=1e-6)
    # Gm of the differential current, positive, 25 uS at the top ratio and a tenth of it below
    assert found["gm_r1_us"] == pytest.approx(25 * (1 + 0.02 * k if bent == 1.0 else 1), rel=1e-6)
    assert found["gm_r0p1_us"] == pytest.approx(2.5 * (1 + 0.02 * k if bent == 0.1 else 1), rel=1e-6)


def test_lin_post_reads_only_its_own_current(tmp_path):
    write_lin_differential(tmp_path, dict.fromkeys(lin_post.RATIOS, 0.0))
    with pytest.raises(spicedata.SpiceDataError, match=r"no column i\(vout\)"):
        lin_post.figures(tmp_path)
    write_lin(tmp_path, dict.fromkeys(lin_post.RATIOS, 0.0))
    with pytest.raises(spicedata.SpiceDataError, match="no column iout"):
        lin_post.figures(tmp_path, lin_post.DIFFERENTIAL)


def run_lin_post(folder, *arguments):
    return subprocess.run([sys.executable, str(Path(lin_post.__file__)), *arguments], env={"SIGNOFF_DIR": str(folder)},
                          capture_output=True, text=True)


def test_lin_post_script_flag(tmp_path):
    write_lin_differential(tmp_path, dict.fromkeys(lin_post.RATIOS, 0.0))
    done = run_lin_post(tmp_path, "--differential")
    assert done.returncode == 0, done.stderr
    assert "gm_r1_us = 25\n" in done.stdout
    done = run_lin_post(tmp_path)
    assert done.returncode != 0 and "no column i(vout)" in done.stderr
    done = run_lin_post(tmp_path, "--diff")
    assert done.returncode != 0 and "unknown arguments --diff" in done.stderr
    (tmp_path / "lin_r1.txt").write_text(" v-sweep iout\n 0.1 2.5e-6 7\n")
    done = run_lin_post(tmp_path, "--differential")
    assert done.returncode != 0 and "lin_r1.txt" in done.stderr


def test_step_post_overshoot(tmp_path):
    t = np.linspace(0, 40e-6, 8001)
    t0, zeta, w = 5e-6, 0.5, 2 * math.pi * 200e3
    x = np.maximum(t - t0, 0)
    wd = w * math.sqrt(1 - zeta**2)
    y = 1 - np.exp(-zeta * w * x) * (np.cos(wd * x) + zeta / math.sqrt(1 - zeta**2) * np.sin(wd * x))
    write_wrdata(tmp_path / "step.txt", "time", t, {"v(vout)": 1.2 + 0.01 * y, "step_t0": np.full(len(t), t0)})
    found = dict(step_post.figures(tmp_path))
    assert found["overshoot_pct"] == pytest.approx(100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta**2)), rel=2e-3)


def write_step_fd(folder, rest, step, zeta=0.5):
    t = np.linspace(0, 40e-6, 8001)
    t0, w = 5e-6, 2 * math.pi * 200e3
    x = np.maximum(t - t0, 0)
    wd = w * math.sqrt(1 - zeta**2)
    y = 1 - np.exp(-zeta * w * x) * (np.cos(wd * x) + zeta / math.sqrt(1 - zeta**2) * np.sin(wd * x))
    write_wrdata(folder / "step.txt", "time", t, {"vout": rest + step * y, "step_t0": np.full(len(t), t0)})


@pytest.mark.parametrize("step", [0.01, -0.01])
def test_step_post_differential_overshoot_either_sign(tmp_path, step):
    # an offset of 3 mV at rest, and the step either way
    write_step_fd(tmp_path, 3e-3, step, zeta=0.6)
    found = dict(step_post.figures(tmp_path, step_post.DIFFERENTIAL))
    assert found["overshoot_pct"] == pytest.approx(100 * math.exp(-math.pi * 0.6 / math.sqrt(1 - 0.6**2)), rel=2e-3)


def test_step_post_differential_needs_its_vector(tmp_path):
    write_step_fd(tmp_path, 0.0, 0.01)
    with pytest.raises(spicedata.SpiceDataError, match="no column v\\(vout\\)"):
        step_post.figures(tmp_path)
    (tmp_path / "step.txt").write_text(" time vout step_t0\n 0 0 5e-6\n 1e-5 0.01\n")
    with pytest.raises(spicedata.SpiceDataError, match="fields where the header has"):
        step_post.figures(tmp_path, step_post.DIFFERENTIAL)


def test_step_post_garbled_fails(tmp_path):
    (tmp_path / "step.txt").write_text(" time v(vout) step_t0\n 0 1.2 1e-6\n 1e-6 x 1e-6\n")
    with pytest.raises(spicedata.SpiceDataError, match="not a number"):
        step_post.figures(tmp_path)


def test_tran_post_settling(tmp_path):
    t = np.linspace(0, 100e-6, 20001)
    ramp_end = 10e-6
    v = 1.2 - 0.5 * np.exp(-np.maximum(t - ramp_end, 0) / 4e-6)
    write_wrdata(tmp_path / "tran.txt", "time", t, {"v(vout)": v, "ramp_end": np.full(len(t), ramp_end)})
    (tmp_path / "tran_final.txt").write_text(" v(vout)          v(vout)\n 1.2000000000e+00  1.2000000000e+00\n")
    found = dict(tran_post.figures(tmp_path))
    # 0.5 exp(-x / tau) falls to 5 mV at x = tau ln 100
    assert found["settle_us"] == pytest.approx(4 * math.log(100), rel=2e-3)


def test_tran_post_needs_final_value(tmp_path):
    t = np.linspace(0, 100e-6, 101)
    write_wrdata(tmp_path / "tran.txt", "time", t, {"v(vout)": np.full(len(t), 1.2), "ramp_end": np.full(len(t), 10e-6)})
    with pytest.raises(spicedata.SpiceDataError, match="no such file"):
        tran_post.figures(tmp_path)


def write_ac_differential(folder, corners, qs):
    f = np.logspace(3, 6.5, 701)
    for ratio in ac_post.RATIOS:
        vin = 1.0 + 0.2j
        write_wrdata(folder / f"ac_r{ratio:g}.txt", "frequency", f,
                     {"vout": vin * lowpass(f, corners[ratio], qs[ratio]), "vin": np.full(len(f), vin)})


def test_ac_post_differential_reads_vout_and_vin(tmp_path):
    corners = {ratio: 200e3 * ratio for ratio in ac_post.RATIOS}
    corners[1.0] = 205e3
    write_ac_differential(tmp_path, corners, dict.fromkeys(ac_post.RATIOS, 1 / math.sqrt(2)))
    found = dict(ac_post.figures(tmp_path, ac_post.DIFFERENTIAL))
    assert found["fc_top_khz"] == pytest.approx(205, rel=2e-3)
    assert found["fc_tracking_err_pct"] == pytest.approx(100 * (1 - 200 / 205), rel=1e-2)
    with pytest.raises(spicedata.SpiceDataError):
        ac_post.figures(tmp_path)


def write_tran_fd(folder, vout_cm, n1_cm, t_end=100e-6, final=0.0):
    t = np.linspace(0, t_end, 10001)
    ramp_end = 10e-6
    vd = final * (1 - np.exp(-np.maximum(t - ramp_end, 0) / 2e-6))
    write_wrdata(folder / "tran.txt", "time", t, {
        "v(voutp)": vout_cm + vd / 2, "v(voutn)": vout_cm - vd / 2,
        "v(xf.n1p)": np.full(len(t), n1_cm), "v(xf.n1n)": np.full(len(t), n1_cm),
        "ramp_end": np.full(len(t), ramp_end)})


@pytest.mark.parametrize("vout_cm, n1_cm, worst", [(1.23, 1.19, 30), (1.19, 1.23, 30), (1.2, 1.2, 0)])
def test_tran_post_differential_common_mode(tmp_path, vout_cm, n1_cm, worst):
    write_tran_fd(tmp_path, vout_cm, n1_cm, final=0.1)
    found = dict(tran_post.figures_differential(tmp_path))
    assert found["cm_err_mv"] == pytest.approx(worst, abs=1e-6)
    assert found["vout_cm_err_mv"] == pytest.approx(1e3 * abs(vout_cm - 1.2), abs=1e-6)
    assert found["n1_cm_err_mv"] == pytest.approx(1e3 * abs(n1_cm - 1.2), abs=1e-6)
    # 0.1 V (1 - exp(-x / 2 us)) comes within 5 mV of 0.1 V at x = 2 us ln 20
    assert found["settle_us"] == pytest.approx(2 * math.log(20), rel=5e-3)


def test_tran_post_common_mode_takes_the_last_10_us_only(tmp_path):
    t = np.linspace(0, 100e-6, 10001)
    cm = np.where(t < 89e-6, 2.0, 1.21)
    write_wrdata(tmp_path / "tran.txt", "time", t, {
        "v(voutp)": cm, "v(voutn)": cm, "v(xf.n1p)": np.full(len(t), 1.2), "v(xf.n1n)": np.full(len(t), 1.2),
        "ramp_end": np.full(len(t), 10e-6)})
    assert dict(tran_post.figures_differential(tmp_path))["cm_err_mv"] == pytest.approx(10, abs=1e-6)


def test_tran_post_differential_short_run_fails(tmp_path):
    write_tran_fd(tmp_path, 1.2, 1.2, t_end=8e-6)
    with pytest.raises(measure.MeasureError):
        tran_post.figures_differential(tmp_path)


def test_tran_post_differential_needs_n1(tmp_path):
    t = np.linspace(0, 100e-6, 101)
    write_wrdata(tmp_path / "tran.txt", "time", t, {"v(voutp)": np.full(len(t), 1.2), "v(voutn)": np.full(len(t), 1.2),
                                                    "ramp_end": np.full(len(t), 10e-6)})
    with pytest.raises(spicedata.SpiceDataError):
        tran_post.figures_differential(tmp_path)


def write_overload(folder, start, tau, t_end=50e-6, columns=("return_t0", "vref_level")):
    t = np.linspace(0, t_end, 5001)
    t0 = 22.3e-6
    vout = np.where(t < 2e-6, 1.2, np.where(t < 12e-6, 0.6, 1.9))
    vout = np.where(t >= t0, 1.2 + (start - 1.2) * np.exp(-(t - t0) / tau), vout)
    vectors = {"v(vout)": vout, "return_t0": np.full(len(t), t0), "vref_level": np.full(len(t), 1.2)}
    write_wrdata(folder / "overload.txt", "time", t, {name: vectors[name] for name in ("v(vout)", *columns)})


@pytest.mark.parametrize("start", [1.5, 0.9])
def test_overload_post_recovery_from_either_side(tmp_path, start):
    write_overload(tmp_path, start, 3e-6)
    found = dict(overload_post.figures(tmp_path))
    # 0.3 exp(-x / tau) falls to 5 mV at x = tau ln 60
    assert found["recovery_us"] == pytest.approx(3 * math.log(60), rel=2e-3)
    assert found["overload_vout_min_v"] == pytest.approx(0.6)
    assert found["overload_vout_max_v"] == pytest.approx(1.9)


def test_overload_post_unsettled_record_fails(tmp_path):
    write_overload(tmp_path, 1.5, 8e-6)
    with pytest.raises(measure.MeasureError, match="end of the record"):
        overload_post.figures(tmp_path)


def test_overload_post_missing_reference_fails(tmp_path):
    write_overload(tmp_path, 1.5, 3e-6, columns=("return_t0",))
    with pytest.raises(spicedata.SpiceDataError, match="no column vref_level"):
        overload_post.figures(tmp_path)


def write_overload_fd(folder, start, tau, rest, columns=("return_t0", "rest_level")):
    t = np.linspace(0, 50e-6, 5001)
    t0 = 22.3e-6
    vout = np.where(t < 2e-6, rest, np.where(t < 12e-6, -0.7, 0.6))
    vout = np.where(t >= t0, rest + (start - rest) * np.exp(-(t - t0) / tau), vout)
    vectors = {"vout": vout, "return_t0": np.full(len(t), t0), "rest_level": np.full(len(t), rest)}
    write_wrdata(folder / "overload.txt", "time", t, {name: vectors[name] for name in ("vout", *columns)})


@pytest.mark.parametrize("start", [0.3, -0.3])
def test_overload_post_differential_recovery_to_rest(tmp_path, start):
    # rest 4 mV off zero: the output recovers to its rest, not to zero
    rest = 4e-3
    write_overload_fd(tmp_path, start, 3e-6, rest)
    found = dict(overload_post.figures(tmp_path, overload_post.DIFFERENTIAL))
    assert found["recovery_us"] == pytest.approx(3 * math.log(abs(start - rest) / 5e-3), rel=2e-3)
    assert found["overload_vout_min_v"] == pytest.approx(-0.7)
    assert found["overload_vout_max_v"] == pytest.approx(0.6)


def test_overload_post_differential_reference_matters(tmp_path):
    # settled 8 mV from zero: recovered against a rest of 8 mV, never against zero
    write_overload_fd(tmp_path, 0.3, 3e-6, 8e-3)
    found = dict(overload_post.figures(tmp_path, overload_post.DIFFERENTIAL))
    assert found["recovery_us"] == pytest.approx(3 * math.log(0.292 / 5e-3), rel=2e-3)
    table = (tmp_path / "overload.txt").read_text().split("\n")
    rest_column = table[0].split().index("rest_level")
    rows = [line.split() for line in table[1:] if line.strip()]
    for row in rows:
        row[rest_column] = "0"
    (tmp_path / "overload.txt").write_text("\n".join([table[0]] + [" ".join(row) for row in rows]) + "\n")
    with pytest.raises(measure.MeasureError, match="end of the record"):
        overload_post.figures(tmp_path, overload_post.DIFFERENTIAL)


def test_overload_post_differential_missing_rest_fails(tmp_path):
    write_overload_fd(tmp_path, 0.3, 3e-6, 0.0, columns=("return_t0",))
    with pytest.raises(spicedata.SpiceDataError, match="no column rest_level"):
        overload_post.figures(tmp_path, overload_post.DIFFERENTIAL)


CLEAN_LOG = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\npower_mw = 1.7\n"
FALLBACK_LOG = "Note: Starting source stepping\nWarning: source stepping failed\nNote: Transient op started\n" \
               "Note: Transient op finished successfully\npower_mw = 1.7\n"
FAILED_LOG = "Warning: source stepping failed\n\nError: The operating point could not be simulated successfully.\n"


def test_check_log_passes_a_converged_run(tmp_path):
    (tmp_path / "run.log").write_text(CLEAN_LOG)
    post.check_log(tmp_path)


@pytest.mark.parametrize("text, message", [(FALLBACK_LOG, "transient fallback"), (FAILED_LOG, "operating point failed")])
def test_check_log_fails_a_bad_operating_point(tmp_path, text, message):
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(measure.MeasureError, match=message):
        post.check_log(tmp_path)


def test_check_log_missing_log_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such file"):
        post.check_log(tmp_path)


def run_log_post(folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "log_post.py"), *arguments],
                          env=environment, capture_output=True, text=True)


def test_log_post_fails_on_fallback_and_passes_a_clean_log(tmp_path):
    (tmp_path / "run.log").write_text(CLEAN_LOG)
    clean = run_log_post(tmp_path)
    assert clean.returncode == 0 and clean.stdout == ""
    (tmp_path / "run.log").write_text(FALLBACK_LOG)
    bad = run_log_post(tmp_path)
    assert bad.returncode != 0 and "transient fallback" in bad.stderr
    assert run_log_post(tmp_path, "--differential").returncode != 0


def test_post_runner_checks_the_log_when_asked(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text(FALLBACK_LOG)
    post.run("x_post", lambda folder: [("gain_db", 0.0)])
    with pytest.raises(SystemExit, match="x_post: .*transient fallback"):
        post.run("x_post", lambda folder: [("gain_db", 0.0)], log="run.log")


def test_post_runner_prints_figures(monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.run("x_post", lambda folder: [("gain_db", -3.0103), ("f_khz", 200.0)])
    assert capsys.readouterr().out == "gain_db = -3.0103\nf_khz = 200\n"


def test_post_runner_fails_without_folder_or_on_a_bad_measurement(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit, match="x_post: SIGNOFF_DIR is not set"):
        post.run("x_post", lambda folder: [])

    def broken(folder):
        raise measure.MeasureError("no crossing")

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="x_post: no crossing"):
        post.run("x_post", broken)
