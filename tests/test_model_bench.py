import math

import numpy as np
import pytest

import model_bench
from bauxite import netlist, spicedata
from conftest import CASES, ROOT, write_wrdata


def loop_file(tmp_path, *edits):
    text = (CASES / "model_loop.sp").read_text()
    for old, new in edits:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "loop.sp"
    path.write_text(text)
    return netlist.read(path)


def test_loop_capacitors_of_the_filter():
    found = model_bench.loop_capacitors(netlist.read(ROOT / "ip" / "ota.sp", ROOT / "ip" / "ota_core.sp", ROOT / "ip" / "bias.sp", ROOT / "ip" / "biquad.sp"))
    assert sorted(one.name for one in found["n1"]) == ["CW1", "XC1A", "XC1B", "XC1C", "XC1D"]
    assert len(found["vout"]) == 9


def test_loop_capacitors_either_plate_order(tmp_path):
    found = model_bench.loop_capacitors(loop_file(tmp_path))
    assert [one.name for one in found["vout"]] == ["XC2A", "XC2B"]
    assert [one.name for one in found["n1"]] == ["XC1", "CW1"]


@pytest.mark.parametrize("edits, message", [
    ([("CW1 N1 VSS 30f", "RW1 N1 VSS 1meg")], "no capacitor or OTA"),
    ([("CW1 N1 VSS 30f", "CW1 N1 VOUT 30f")], "only capacitors from N1 or VOUT to ground"),
    ([("X2 VDD VSS VREF N1 N1", "X2 VDD VSS N1 VREF N1")], "not as the model's loop"),
    ([("XC1 N1 VSS cap_cmim w=48u l=48u\n", ""), ("CW1 N1 VSS 30f\n", "")], "no capacitor on N1"),
])
def test_loop_the_model_does_not_describe_fails(tmp_path, edits, message):
    with pytest.raises(model_bench.BenchError, match=message):
        model_bench.loop_capacitors(loop_file(tmp_path, *edits))


def test_transistor_corner_of_a_butterworth_table(tmp_path):
    f = np.geomspace(1e3, 2e6, 221)
    s = 1j * f / 200e3
    vin = 0.9 + 0.1j
    write_wrdata(tmp_path / model_bench.FILTER_FILE, "frequency", f,
                 {"v(vout)": vin / (1 + math.sqrt(2) * s + s**2), "v(vin)": np.full(len(f), vin)})
    fit = model_bench.transistor_corner(tmp_path)
    assert fit.fc == pytest.approx(200e3, rel=2e-3)
    assert fit.q == pytest.approx(1 / math.sqrt(2), rel=1e-3)


def test_ac_run_spans_each_ratios_corner():
    assert model_bench.ac_run(1.0) == "dec 20 66666.7 600000"
    assert model_bench.ac_run(0.1) == "dec 20 6666.67 60000"


def test_filter_deck_runs_every_ratio():
    deck = model_bench.filter_deck("header.spice", "cells.spice", "biquad.sp")
    for ratio, current in ((1.0, "1e-05"), (0.5, "5e-06"), (0.2, "2e-06"), (0.1, "1e-06")):
        assert f"alter iy dc = {current}" in deck
        assert f"wrdata {model_bench.filter_file(ratio)} v(vout) v(vin)" in deck
    assert model_bench.filter_file(model_bench.TOP_RATIO) == model_bench.FILTER_FILE


def test_transistor_corner_at_a_lower_ratio_and_without_its_table(tmp_path):
    f = np.geomspace(1e3, 2e6, 221)
    s = 1j * f / 20e3
    write_wrdata(tmp_path / model_bench.filter_file(0.1), "frequency", f,
                 {"v(vout)": 1 / (1 + s / 0.75 + s**2), "v(vin)": np.full(len(f), 1 + 0j)})
    fit = model_bench.transistor_corner(tmp_path, 0.1)
    assert fit.q == pytest.approx(0.75, rel=1e-3)
    assert fit.f0 == pytest.approx(20e3, rel=1e-3)
    with pytest.raises(spicedata.SpiceDataError):
        model_bench.transistor_corner(tmp_path, 0.2)


def test_model_h_reads_back_as_wrdata(tmp_path):
    f = np.array([1e3, 1e4, 1e5])
    model_bench.write_table(tmp_path / "model_h.txt", "frequency", f, {"h_r0p1": [1.0, 0.5, 0.01], "h_r1": [1.0, 1.0, 0.7]})
    table = spicedata.read_table(tmp_path / "model_h.txt")
    assert table.scale_name == "frequency"
    assert table.real("h_r0p1") == pytest.approx([1.0, 0.5, 0.01])
    assert table.real("h_r1")[2] == pytest.approx(0.7)
