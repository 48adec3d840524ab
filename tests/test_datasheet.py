import dataclasses
import json
import math
import time

import numpy as np
import pytest
from conftest import write_wrdata

import datasheet
import datasheet_plots
import schematic_run

ROWS = [
    {"name": "fc_typical", "figure": "ac.fc_top_khz", "min": 190, "max": 210, "unit": "kHz", "about": "corner", "corners": ["tt"],
     "reason": "the absolute corner follows untrimmed rppd and cap_cmim"},
    {"name": "fc_tracking", "figure": "ac.fc_tracking_err_pct", "max": 3, "unit": "%", "about": "tracking"},
    {"name": "psrr", "figure": "psrr.psrr_db", "min": 30, "unit": "dB", "about": "supply rejection"},
    {"name": "thd", "figure": "model.thd_dbc", "max": -50, "unit": "dBc", "about": "THD", "stretch": True},
    {"name": "model_fc", "figure": "model.fc_model_err_pct", "max": 5, "unit": "%", "about": "model corner"},
]


def values_csv(path, lines):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{line},schematic\n" for line in lines))
    return path


def run(tmp_path, column, lines, whole=True):
    folder = tmp_path / column
    values_csv(folder / "spec" / "values.csv", lines)
    return datasheet.Run(column, folder, f"signoff run {column}", "abc1234", "OPEN", "biquad", whole,
                         datasheet.read_values(folder / "spec" / "values.csv", ROWS))


def by_row(table):
    return {row[0]: row for row in table}


# values.csv and the results table

def test_columns_follow_their_runs_both_ways(tmp_path):
    low = ["fc_typical,tt,199.03,kHz", "fc_tracking,tt,1.3,%", "fc_tracking,slow_cold,2.5,%", "psrr,tt,56.9,dB"]
    high = ["fc_typical,tt,200.56,kHz", "fc_tracking,tt,0.8,%", "fc_tracking,fast_hot,2.9,%", "psrr,tt,54.7,dB"]
    pending = {"model_fc": "the model is not written yet"}
    for schematic_lines, extracted_lines, schematic_fc, extracted_fc in ((low, high, "199.03", "200.56"),
                                                                         (high, low, "200.56", "199.03")):
        schematic = run(tmp_path, "schematic", schematic_lines)
        extracted = run(tmp_path, "extracted", extracted_lines)
        table, named = datasheet.results(ROWS, extracted, schematic, pending)
        rows = by_row(table)
        assert rows["corner"][3] == f"{schematic_fc} at tt"
        assert rows["corner"][4] == f"{extracted_fc} at tt"
        assert named == ["model_fc"]
    # the worst of each column: the largest tracking error, the least rejection
    assert rows["tracking"][3] == "2.9 at fast_hot" and rows["tracking"][4] == "2.5 at slow_cold"
    assert rows["supply rejection"][3] == "54.7 at tt"


def test_missed_row_reads_missed(tmp_path):
    schematic = run(tmp_path, "schematic", ["fc_typical,tt,200,kHz", "fc_tracking,tt,1,%", "psrr,tt,50,dB"])
    extracted = run(tmp_path, "extracted", ["fc_typical,tt,211.5,kHz", "fc_tracking,tt,3.2,%", "psrr,tt,29,dB"])
    rows = by_row(datasheet.results(ROWS, extracted, schematic, {"model_fc": "later"})[0])
    assert rows["corner"][4] == "211.5 at tt, missed"
    assert rows["corner"][5].startswith("missed")
    assert rows["tracking"][5].startswith("missed")
    assert rows["supply rejection"][5].startswith("missed")
    assert rows["corner"][3] == "200 at tt"
    assert rows["THD"][5].startswith("not measured (stretch")
    assert rows["model corner"][5] == "not measured; pending, see Caveats"


def test_judge_takes_the_least_margin_in_either_order():
    row = {"name": "offset", "min": -20, "max": 20}
    for values in ([("a", -18.2), ("b", 14.8)], [("b", 14.8), ("a", -18.2)]):
        judged = datasheet.judge(row, values)
        assert (judged.value, judged.where, judged.met) == (-18.2, "a", True)
    assert not datasheet.judge(row, [("a", 5.0), ("b", 20.5)]).met


def test_unmeasured_row_of_a_whole_run_fails(tmp_path):
    schematic = run(tmp_path, "schematic", ["fc_typical,tt,200,kHz", "psrr,tt,50,dB"])
    extracted = run(tmp_path, "extracted", ["fc_typical,tt,200,kHz", "fc_tracking,tt,1,%", "psrr,tt,50,dB"])
    with pytest.raises(datasheet.DatasheetError, match="fc_tracking"):
        datasheet.results(ROWS, extracted, schematic, {"model_fc": "later"})


def test_missing_values_csv_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="values.csv"):
        datasheet.read_values(tmp_path / "spec" / "values.csv", ROWS)


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no such run folder"):
        datasheet.open_run(tmp_path / "nothing", "extracted", "signoff run", ROWS, partial=True)


@pytest.mark.parametrize("text", [
    "row;where;value\nfc_typical;tt;200\n",
    "row,where,value,unit,netlist\nfc_typical,tt,two hundred,kHz,schematic\n",
    "row,where,value,unit,netlist\nfc_typical,tt,nan,kHz,schematic\n",
    "row,where,value,unit,netlist\nfc_typical,tt,200,MHz,schematic\n",
    "row,where,value,unit,netlist\nno_such_row,tt,200,kHz,schematic\n",
    "row,where,value,unit,netlist\nfc_typical,tt,200\n",
    "row,where,value,unit,netlist\n",
])
def test_garbled_values_csv_fails(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(path, ROWS)


def test_missing_figure_fails(tmp_path):
    folder = tmp_path / "extracted"
    values_csv(folder / "spec" / "values.csv", ["psrr,tt,50,dB"])
    bench = folder / "spec" / "ac" / "tt"
    bench.mkdir(parents=True)
    (bench / "run.log").write_text("fc_r0p1_khz = 20.1\nfc_r0p2_khz = 40.3\n")
    reader = datasheet.Reader(run(tmp_path, "extracted", ["psrr,tt,50,dB"]), partial=False)
    assert reader.figures("ac", "tt", ["fc_r0p1_khz"]) == {"fc_r0p1_khz": 20.1}
    with pytest.raises(datasheet.DatasheetError, match="fc_r1_khz"):
        reader.figures("ac", "tt", ["fc_r0p1_khz", "fc_r1_khz"])
    with pytest.raises(datasheet.DatasheetError, match="no run folder"):
        reader.figures("ac", "fast_hot", ["fc_r1_khz"])
    assert datasheet.Reader(reader.run, partial=True).figures("ac", "fast_hot", ["fc_r1_khz"]) is None


def test_whole_run_without_report_fails(tmp_path):
    values_csv(tmp_path / "extracted" / "spec" / "values.csv", ["psrr,tt,50,dB"])
    with pytest.raises(datasheet.DatasheetError, match="report.json"):
        datasheet.open_run(tmp_path / "extracted", "extracted", "signoff run", ROWS, partial=False)


def test_pending_rows(tmp_path):
    path = tmp_path / "pending"
    path.write_text("biquad:spec:model_fc  the model is not written yet\npython_model  not yet\n"
                    "other:spec:psrr  someone else's\nbiquad:spec:head*  mirrors\n")
    pending = datasheet.pending_rows(path, "biquad")
    assert datasheet.pending_reason(pending, "model_fc") == "the model is not written yet"
    assert datasheet.pending_reason(pending, "headroom_every_corner") == "mirrors"
    assert datasheet.pending_reason(pending, "psrr") is None


# Bench files

def test_lin_residual_known_answer(tmp_path):
    vd = np.linspace(-0.3, 0.3, 121)
    current = 25e-6 * vd + 1e-6 * vd**3
    path = write_wrdata(tmp_path / "lin_r1.txt", "v-sweep", vd, {"i(vout)": current})
    x, residual = datasheet.lin_residual(path)
    slope = np.polyfit(vd, current, 1)[0]
    expected = 100 * (current - slope * vd) / (slope * 0.3)
    assert np.allclose(residual, expected, atol=1e-9)
    assert residual[-1] > 0 and residual[0] < 0  # a cubic above its line at +0.3 V


def test_psrr_curve_agrees_with_the_printed_figure(tmp_path):
    f = np.logspace(3, 7, 81)
    vout = 10 ** (-55 / 20) * (f / 1e6) + 0j
    path = write_wrdata(tmp_path / "psrr.txt", "frequency", f, {"v(vout)": vout, "v(vdd)": np.ones_like(f) + 0j})
    _, db = datasheet.psrr_curve(path.parent, 55.0)
    assert db[0] == pytest.approx(115.0) and db[-1] == pytest.approx(35.0)
    with pytest.raises(datasheet.DatasheetError, match="printed"):
        datasheet.psrr_curve(path.parent, 50.0)


def test_step_curve_from_the_step(tmp_path):
    t = np.linspace(0, 40e-6, 401)
    v = 1.2 + 0.01 * (t > 5e-6) * (1 - np.exp(-(t - 5e-6) / 2e-6))
    write_wrdata(tmp_path / "step.txt", "time", t, {"v(vout)": v, "step_t0": np.full_like(t, 5e-6)})
    after, mv = datasheet.step_curve(tmp_path)
    assert after[0] == pytest.approx(-5e-6)
    assert mv[0] == pytest.approx(0.0) and mv[-1] == pytest.approx(10.0, rel=1e-3)


def model_h(path, ratios=(0.1, 0.2, 0.5, 1)):
    f = np.logspace(3, 6.3, 40)
    columns = {f"h_r{datasheet.tag(ratio)}": 1 / np.sqrt(1 + (f / (200e3 * ratio)) ** 4) for ratio in ratios}
    return write_wrdata(path, "frequency", f, columns)


def test_model_response(tmp_path):
    model_h(tmp_path / "model_h.txt")
    found = datasheet.model_response(tmp_path)
    f, h = found[0.5]
    assert np.interp(100e3, f, h) == pytest.approx(math.sqrt(0.5), rel=0.02)


def test_model_response_missing_or_short_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no such file"):
        datasheet.model_response(tmp_path)
    model_h(tmp_path / "model_h.txt", ratios=(0.1, 0.2, 1))
    with pytest.raises(datasheet.DatasheetError, match="h_r0p5"):
        datasheet.model_response(tmp_path)


def test_response_data_from_the_ac_files(tmp_path):
    f = np.logspace(3, 6, 31)
    for ratio in datasheet.RATIOS:
        s = 1j * f / (200e3 * ratio)
        write_wrdata(tmp_path / f"ac_r{ratio:g}.txt", "frequency", f,
                     {"v(vout)": 2.0 / (1 + s * math.sqrt(2) + s**2), "v(vin)": np.full(f.shape, 2.0 + 0j)})
    found = datasheet.response_data(tmp_path)
    f1, h1 = found[1.0]
    assert np.interp(200e3, f1, h1) == pytest.approx(math.sqrt(0.5), rel=0.01)


# Records

def test_rst_tables():
    text = """Title
=====

.. list-table:: Offset
   :header-rows: 1

   * - IY/IX
     - Sigma (mV)
   * - 0.1
     - 4.982
       and more
"""
    assert datasheet.rst_tables(text) == [("Offset", ["IY/IX", "Sigma (mV)"], [["0.1", "4.982 and more"]])]
    with pytest.raises(datasheet.DatasheetError):
        datasheet.rst_tables(text.replace("     - 4.982\n       and more\n", ""))


# Plots

def png(path):
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert path.stat().st_size <= datasheet_plots.MAX_BYTES


def test_plots_write_pngs(tmp_path):
    f = np.logspace(3, 6, 20)
    h = 1 / np.sqrt(1 + (f / 2e5) ** 4)
    png(datasheet_plots.response(tmp_path / "h.png", "h", {1.0: (f, h)}, {1.0: (f, h * 1.01)}))
    png(datasheet_plots.corner_frequency(tmp_path / "fc.png", "fc", {"tt": {0.1: 20.0, 1.0: 200.0}}, {"tt": {0.1: 20.5, 1.0: 199.0}}))
    vd = np.linspace(-0.3, 0.3, 11)
    png(datasheet_plots.linearity(tmp_path / "lin.png", "lin", {"tt": {1.0: (vd, 0.05 * vd)}}))
    png(datasheet_plots.temperature(tmp_path / "t.png", "t", {"tt": {1.0: {-40: 1.0, 27: 1.001, 105: 1.003}}}))
    png(datasheet_plots.supply_rejection(tmp_path / "p.png", "p", {"tt": (f, 60 - 0 * f)}, limit=30, at_hz=1e6))
    png(datasheet_plots.offset(tmp_path / "o.png", "o", np.linspace(-5, 5, 30), (-20, 20)))
    png(datasheet_plots.step(tmp_path / "s.png", "s", {"tt": (np.linspace(0, 1e-5, 11), np.linspace(0, 10, 11))}))


def test_plots_are_small_and_repeatable(tmp_path, monkeypatch):
    f = np.logspace(3, 6, 200)
    curves = {corner: (f, 60 - 10 * np.log10(f / 1e3) + at) for at, corner in enumerate(("tt", "slow_cold", "fast_hot"))}
    first = datasheet_plots.supply_rejection(tmp_path / "a.png", "a", curves, limit=30, at_hz=1e6).read_bytes()
    assert datasheet_plots.supply_rejection(tmp_path / "b.png", "a", curves, limit=30, at_hz=1e6).read_bytes() == first
    monkeypatch.setattr(datasheet_plots, "MAX_BYTES", 1000)
    with pytest.raises(datasheet_plots.PlotError, match="more than 1000"):
        datasheet_plots.supply_rejection(tmp_path / "c.png", "a", curves, limit=30, at_hz=1e6)


def test_plot_of_nothing_fails(tmp_path):
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.step(tmp_path / "s.png", "s", {})
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.offset(tmp_path / "o.png", "o", [1.0, float("nan"), 2.0])


# The schematic run's netlist

OTA = """.subckt ota VDD VSS INP INN OUT
XM1 D1 INP S1 S1 sg13_hv_pmos w=20u l=2u
XRS S1 S2 VSS rppd w=1u l=154u b=0
XM2 D2 INN S2 S2 sg13_hv_pmos w=20u l=2u
.ends ota
"""


def test_wire_loads_go_before_ends():
    text = schematic_run.with_wire_loads(OTA, "CW1 S1 VSS 10f\nCW3 D1 VSS 5f\n", "abc1234")
    lines = text.strip().split("\n")
    assert lines[-3:] == ["CW1 S1 VSS 10f", "CW3 D1 VSS 5f", ".ends ota"]
    assert text.startswith(OTA.rsplit(".ends", 1)[0])


def test_wire_load_on_a_missing_net_fails():
    with pytest.raises(schematic_run.SchematicRunError, match="VB"):
        schematic_run.with_wire_loads(OTA, "CW1 S1 VSS 10f\nCW7 VB VSS 80f\n", "abc1234")
    with pytest.raises(schematic_run.SchematicRunError, match="sg13_hv_pmos"):
        schematic_run.with_wire_loads(OTA, "CW1 sg13_hv_pmos VSS 10f\n", "abc1234")


OLD_OTA = OTA.replace(".ends ota", "\n* wire load estimates\nCW1 S1 VSS 10f\nCW3   D1 VSS 5f\n.ends ota") + """
.subckt bias VDD VSS
* wire load estimates
CW9 VDD VSS 1p
.ends bias
"""


def test_estimates_of_one_cell():
    assert schematic_run.estimates(OLD_OTA) == "CW1 S1 VSS 10f\nCW3 D1 VSS 5f\n"
    assert schematic_run.estimates(OLD_OTA, "bias") == "CW9 VDD VSS 1p\n"


def test_estimates_missing_or_garbled_fail():
    with pytest.raises(schematic_run.SchematicRunError, match="no line"):
        schematic_run.estimates(OTA)
    with pytest.raises(schematic_run.SchematicRunError, match="capacitor"):
        schematic_run.estimates(OLD_OTA.replace("CW1 S1 VSS 10f", "CW1 S1 VSS 10f m=2"))


def test_historic_estimates_fit_this_ota():
    commit, loads = schematic_run.historic_estimates()
    assert len(loads.strip().split("\n")) == 15
    assert "CW7 VB VSS 80f" in loads.split("\n")
    texts = schematic_run.schematic_ota()
    assert sum(text.count("\nCW") for text in texts.values()) == 15
    assert all(f"before commit {commit}" in text for text in texts.values())
    # nets inside the core carry their estimates there, the others on the OTA
    assert "\nCW14 GV VSS 5f\n" in texts["ota_core.sp"] and "\nCW7 VB VSS 80f\n" in texts["ota.sp"]


def test_wire_loads_split_between_ota_and_core():
    core = ".subckt ota_core VSS S1 D1\nXM1 D1 INP S1 S1 sg13_hv_pmos w=20u l=2u\nXM3 GV X Y Y sg13_hv_pmos w=1u l=1u\n.ends ota_core\n"
    texts = {"ota.sp": OTA, "ota_core.sp": core}
    found = schematic_run.split_loads(texts, "CW1 S1 VSS 10f\nCW14 GV VSS 5f\n")
    assert found == {"ota.sp": "CW1 S1 VSS 10f\n", "ota_core.sp": "CW14 GV VSS 5f\n"}
    with pytest.raises(schematic_run.SchematicRunError, match="CW9"):
        schematic_run.split_loads(texts, "CW9 NOWHERE VSS 5f\n")


def test_no_drawn_commit_fails(tmp_path, monkeypatch):
    (tmp_path / "ip").mkdir()
    (tmp_path / "ip" / "ota.sp").write_text(OLD_OTA)
    monkeypatch.setattr(schematic_run, "ROOT", tmp_path)
    with pytest.raises(schematic_run.SchematicRunError, match="holds"):
        schematic_run.drawn_commit()
    (tmp_path / "ip" / "ota.sp").write_text(OTA)
    monkeypatch.setattr(schematic_run, "git", lambda *args: "")
    with pytest.raises(schematic_run.SchematicRunError, match="no commit"):
        schematic_run.drawn_commit()


def test_schematic_run_outcome(tmp_path, monkeypatch):
    monkeypatch.setattr(schematic_run, "ROOT", tmp_path)
    folder = tmp_path / "run"
    with pytest.raises(schematic_run.SchematicRunError, match="no report"):
        schematic_run.outcome(1, folder)
    (folder / "spec").mkdir(parents=True)
    (folder / "report.json").write_text('{"verdict": "FAIL", "checks": {"spec": {"status": "fail"}}}')
    with pytest.raises(schematic_run.SchematicRunError, match="values.csv"):
        schematic_run.outcome(1, folder)
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    assert schematic_run.outcome(1, folder) == 0
    assert schematic_run.outcome(0, folder) == 0
    with pytest.raises(schematic_run.SchematicRunError, match="status 2"):
        schematic_run.outcome(2, folder)


# HBT Vbe against the card

CELLS = """.subckt bias VDD VSS IX IY IXI1 IXI2 IXI3 IXI4 IYI1 IYI2 IYI3 IYI4
RB IX VSS 1k
.ends bias
.subckt ota VDD VSS INP INN OUT IXI IYI
XQ1 VB VB A VSS npn13G2 selft=0
XQ3 C3 A T VSS npn13G2 selft=0
.ends ota
"""


def test_op_vbe_over_every_point(tmp_path):
    import op

    (tmp_path / "cells.spice").write_text(CELLS)
    currents = op.sweep_currents()
    for number, vin in enumerate(op.INPUTS):
        columns = {}
        for ota in ("x1", "x2", "x3", "x4"):
            base = f"v(xfilter.{ota}."
            columns[base + "vb)"] = np.full(len(currents), 2.0)
            columns[base + "a)"] = np.full(len(currents), 1.4)  # Q1 at 0.6 V
            columns[base + "c3)"] = np.full(len(currents), 2.0)
            columns[base + "t)"] = np.linspace(0.9, 0.95 - 0.1 * number, len(currents))  # Q3 from 0.5 to 0.65 V
        write_wrdata(tmp_path / op.results_file(vin), "i(iy)", currents, columns)
    least, greatest = datasheet.op_vbe(tmp_path)
    assert least == pytest.approx(0.45) and greatest == pytest.approx(0.65)


def test_op_vbe_without_a_base_fails(tmp_path):
    import op

    (tmp_path / "cells.spice").write_text(CELLS)
    currents = op.sweep_currents()
    for vin in op.INPUTS:
        write_wrdata(tmp_path / op.results_file(vin), "i(iy)", currents, {"v(xfilter.x1.vb)": np.full(len(currents), 2.0)})
    with pytest.raises(datasheet.DatasheetError, match="saved no"):
        datasheet.op_vbe(tmp_path)


def test_card_vbe_range(tmp_path):
    (tmp_path / "sg13g2_hbt_mod.lib").write_text(
        "* Valid range for model\n* ic: <(0.003*Nx) A  vbe :(0.65 - 0.96) V  vce :(0.4 - 2.0) V\n"
        ".subckt npn13G2 c b e bn\n.ends\n* ic: <(1) A  vbe :(0.65 - 0.84) V\n.subckt npn13G2v c b e bn\n.ends\n")
    header = tmp_path / "header.spice"
    header.write_text(f".lib {tmp_path}/cornerHBT.lib hbt_typ\n")
    assert datasheet.card_vbe_range(header) == (0.65, 0.96)
    header.write_text(".lib /nowhere/cornerMOS.lib mos_tt\n")
    with pytest.raises(datasheet.DatasheetError, match="HBT"):
        datasheet.card_vbe_range(header)


# The model part, from made-up run folders

# as the model bench prints them
MODEL_LOG = {"fc_model_err_pct": 5.0, "fc_model_khz": 210.0, "q_model": 0.70, "dc_gain_model_db": -0.01,
             "noise_uv_rms": 95.0, "thd_dbc": -62.0, "fc_transistor_khz": 200.0, "q_transistor": 0.7071,
             "fc_model_r0p1_khz": 19.0, "q_model_r0p1": 0.72, "noise_model_r0p1_uv_rms": 300.0,
             "fc_model_r0p2_khz": 40.0, "q_model_r0p2": 0.71, "noise_model_r0p2_uv_rms": 210.0,
             "fc_model_r0p5_khz": 100.0, "q_model_r0p5": 0.705, "noise_model_r0p5_uv_rms": 130.0,
             "hd2_dbc": -80.0, "hd3_dbc": -63.0, "fund_mv": 199.0,
             "beta_n": 80.0, "beta_err_pct": 2.5, "delay_ns": 15.0, "gm_model_us": 24.7, "c1_model_pf": 27.0,
             "c2_model_pf": 54.0}
MODEL_NOTES = ("# noise_uv_rms: output noise from 10 Hz to 1 MHz at IY/IX = 1, each OTA's input-referred density\n"
               "# thd_dbc: 0.2 V sine about VREF at 10 kHz, IY/IX = 1, over 2 periods after settling\n")
AC_FC = {0.1: 20.0, 0.2: 40.0, 0.5: 100.0, 1.0: 200.0}


def ac_bench(folder, scale=1.0):
    folder.mkdir(parents=True)
    f = np.logspace(3, 6.3, 67)
    lines = []
    for ratio, fc in AC_FC.items():
        s = 1j * f / (1e3 * fc * scale)
        write_wrdata(folder / f"ac_r{ratio:g}.txt", "frequency", f,
                     {"v(vout)": 1 / (1 + s * math.sqrt(2) + s**2), "v(vin)": np.ones(f.shape) + 0j})
        lines += [f"fc_r{datasheet.tag(ratio)}_khz = {fc * scale}", f"q_r{datasheet.tag(ratio)} = 0.7071"]
    (folder / "post.log").write_text("\n".join(lines) + "\n")


def model_bench(folder, log=MODEL_LOG, response=True):
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in log.items()) + MODEL_NOTES)
    if response:
        model_h(folder / "model_h.txt")


def made_up_run(tmp_path, corners=("tt",), model=("tt",)):
    folder = tmp_path / "extracted"
    values_csv(folder / "spec" / "values.csv", ["psrr,tt,50,dB"])
    for corner in corners:
        ac_bench(folder / "spec" / "ac" / corner)
    for corner in model:
        model_bench(folder / "spec" / "model" / corner)
    return datasheet.Run("extracted", folder, "signoff run signoff/biquad.toml", "abc1234", "OPEN", "biquad", True,
                         datasheet.read_values(folder / "spec" / "values.csv", ROWS))


def test_model_against_transistors_known_answer_and_sign():
    transistors = {"tt": {ratio: (fc, 0.7071) for ratio, fc in AC_FC.items()}}
    rows = {row[1]: row for row in datasheet.model_against_transistors({"tt": MODEL_LOG}, transistors)}
    assert rows[1.0][2:5] == (210.0, 200.0, pytest.approx(5.0))
    assert rows[0.1][4] == pytest.approx(-5.0)  # a model below the transistors reads negative
    assert rows[0.5][5:] == (0.705, 0.7071)
    without = {name: value for name, value in MODEL_LOG.items() if name != "q_model_r0p5"}
    rows = {row[1]: row for row in datasheet.model_against_transistors({"tt": without}, transistors)}
    assert rows[0.5][5] is None and rows[1.0][5] == 0.70
    with pytest.raises(datasheet.DatasheetError, match="slow_cold"):
        datasheet.model_against_transistors({"slow_cold": MODEL_LOG}, transistors)


def test_model_fc_at_one_from_either_name():
    assert datasheet.model_fc(MODEL_LOG, "tt") == {0.1: 19.0, 0.2: 40.0, 0.5: 100.0, 1.0: 210.0}
    assert datasheet.model_fc(MODEL_LOG | {"fc_model_r1_khz": 210.0001}, "tt")[1.0] == 210.0
    with pytest.raises(datasheet.DatasheetError, match="fc_model_r1_khz = 105"):
        datasheet.model_fc(MODEL_LOG | {"fc_model_r1_khz": 105.0}, "tt")


def test_model_notes(tmp_path):
    model_bench(tmp_path / "m")
    notes = datasheet.model_notes(tmp_path / "m")
    assert notes["noise_uv_rms"].startswith("output noise from 10 Hz to 1 MHz")
    assert notes["thd_dbc"].startswith("0.2 V sine")
    (tmp_path / "m" / "command.log").write_text("thd_dbc = -62\n# corner tt\n")
    assert datasheet.model_notes(tmp_path / "m") == {}


def test_partial_copy_takes_the_model_and_lists_what_is_missing(tmp_path):
    main = made_up_run(tmp_path, corners=("tt", "slow_cold"), model=("tt",))
    data = datasheet.gather(main, True, tmp_path / "plots", tmp_path / "doc" / "datasheet.md")
    assert data["model"]["tt"]["fc_model_err_pct"] == 5.0
    assert [row[:2] for row in data["model_rows"]] == [("tt", ratio) for ratio in datasheet.RATIOS]
    assert data["model_notes"]["thd_dbc"].startswith("0.2 V sine")
    assert data["fc_top"] == {"tt": 200.0, "slow_cold": 200.0}
    png(tmp_path / "plots" / "response.png")
    png(tmp_path / "plots" / "fc.png")
    assert "dashed: the model" in data["model_figures"][0].caption
    missing = "\n".join(data["missing"])
    assert "model bench at slow_cold" in missing and "ac bench at fast_hot" in missing
    assert "lin bench at tt" in missing and "offset samples" in missing


def test_partial_copy_without_the_model_says_so(tmp_path):
    main = made_up_run(tmp_path, model=())
    data = datasheet.gather(main, True, tmp_path / "plots", tmp_path / "doc" / "datasheet.md")
    assert data["model"] == {} and data["model_notes"] == {} and data["model_rows"] == []
    assert "model bench at tt" in "\n".join(data["missing"])
    assert "no model bench run" in data["model_figures"][0].caption
    schematic = run(tmp_path, "schematic", ["psrr,tt,50,dB"], whole=False)
    main = dataclasses.replace(main, whole=False)
    text = datasheet.document(main, schematic, datasheet.configs.spec_rows(), data, tmp_path / "plots",
                              tmp_path / "doc" / "datasheet.md")
    assert text.startswith("# bauxite-biquad datasheet, development copy\n")
    assert "it is no datasheet of the design" in text
    assert "- the model bench at tt: no run folder" in text
    assert "This copy has no model bench run" in text
    assert text.index("## The filter and its pins") < text.index("## Operating conditions") < text.index("## Results") \
        < text.index("## Model against transistors") < text.index("## Mismatch") < text.index("## Caveats")


def test_partial_copy_says_so_with_nothing_missing(tmp_path):
    main = made_up_run(tmp_path)
    data = datasheet.gather(main, True, tmp_path / "plots", tmp_path / "doc" / "datasheet.md")
    schematic = run(tmp_path, "schematic", ["psrr,tt,50,dB"])
    rows = [row for row in datasheet.configs.spec_rows() if row["name"] in ("fc_typical", "psrr", "offset")]
    for one in (main, schematic):
        one.values = {"fc_typical": [("tt", 200.0)], "psrr": [("tt", 50.0)], "offset": [("tt", 5.0)]}
    data["missing"] = []
    text = datasheet.document(main, schematic, rows, data, tmp_path / "plots", tmp_path / "doc" / "datasheet.md")
    assert "development copy" in text.split("\n")[0] and "it is no datasheet of the design" in text
    assert "It lacks" not in text
    data["partial"] = False
    text = datasheet.document(main, schematic, rows, data, tmp_path / "plots", tmp_path / "doc" / "datasheet.md")
    assert text.startswith("# bauxite-biquad datasheet\n") and "no datasheet" not in text


def test_whole_datasheet_without_the_model_fails(tmp_path):
    main = made_up_run(tmp_path, model=())
    with pytest.raises(datasheet.DatasheetError, match="model bench at tt"):
        datasheet.gather(main, False, tmp_path / "plots")


def test_model_bench_without_its_response_has_no_model_curve(tmp_path):
    main = made_up_run(tmp_path, model=())
    model_bench(main.folder / "spec" / "model" / "tt", response=False)
    data = datasheet.gather(main, True, tmp_path / "plots")
    assert "wrote no model_h.txt" in data["model_figures"][0].caption
    (main.folder / "spec" / "model" / "tt" / "model_h.txt").write_text("frequency h_r0p1\n1e3 1 2\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.gather(main, True, tmp_path / "plots")


@pytest.mark.parametrize("name", ["noise_uv_rms", "fc_model_r0p2_khz", "thd_dbc", "fc_model_khz"])
def test_model_bench_without_a_figure_fails(tmp_path, name):
    main = made_up_run(tmp_path, model=())
    model_bench(main.folder / "spec" / "model" / "tt", log={k: v for k, v in MODEL_LOG.items() if k != name})
    with pytest.raises(datasheet.DatasheetError, match=name):
        datasheet.gather(main, True, tmp_path / "plots")


def test_missing_record_fails_a_whole_datasheet(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    whole = datasheet.Reader(None, partial=False)
    with pytest.raises(datasheet.DatasheetError, match="doc/thd.rst"):
        datasheet.record_section("doc/thd.rst", "make thd", "THD", whole)
    partial = datasheet.Reader(None, partial=True)
    lines = datasheet.record_section("doc/thd.rst", "make thd", "THD", partial)
    assert "not in this tree" in lines[0] and "doc/thd.rst" in partial.missing[0]
    (tmp_path / "doc").mkdir()
    (tmp_path / "doc" / "thd.rst").write_text("THD\n===\n\nNo table here.\n")
    with pytest.raises(datasheet.DatasheetError, match="generated"):
        datasheet.record_section("doc/thd.rst", "make thd", "THD", partial)


def thd_record(path, ours="-68.6", model="-83.5", static="-85.0", slow="-79.3"):
    def table(title, header, rows):
        lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
        for row in [header] + rows:
            lines += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
        return "\n".join(lines) + "\n\n"
    path.write_text("THD\n===\n\n.. Generated by tools/thd.py (make thd); do not edit by hand.\n\n"
                    + table(datasheet.THD_TABLE, ["Corner", "Figure", "Transistors (dBc)", "Model (dBc)"],
                            [["slow_cold", "THD", "-70.9", "-85.0"], ["tt", "HD2", "-68.7", "-83.6"],
                             ["tt", "THD", ours, model]])
                    + table(datasheet.THD_SOURCES_TABLE, ["Corner", "Frequency", "Transistors THD (dBc)", "HD2 (dBc)"],
                            [["slow_cold", "DC", "-103.7", "-103.7"], ["tt", "DC", static, "-85.0"],
                             ["tt", "2.5 kHz", slow, "-79.3"]]))
    return path


def test_thd_caveat_known_answer_and_sign(tmp_path):
    whole = datasheet.Reader(None, partial=False)
    words = datasheet.thd_caveat(whole, thd_record(tmp_path / "thd.rst"))
    assert "-68.6 dBc on transistors" in words and "model's -83.5 dBc" in words
    assert "14.9 dB under the filter" in words
    assert "-85.0 dBc and the transient at 2.5 kHz -79.3 dBc: the part that the model lacks grows" in words
    words = datasheet.thd_caveat(whole, thd_record(tmp_path / "thd.rst", ours="-83.5", model="-68.6"))
    assert "14.9 dB over the filter" in words and "grows with frequency" not in words
    words = datasheet.thd_caveat(whole, thd_record(tmp_path / "thd.rst", model="-68.5"))
    assert "0.1 dB over the filter" in words and "lacks" not in words
    assert "grows with frequency, and the model follows it through each OTA's delay skew" in words
    words = datasheet.thd_caveat(whole, thd_record(tmp_path / "thd.rst", model="-71.7"))
    assert "3.1 dB under the filter" in words and "the part that the model lacks grows" in words


def test_thd_caveat_without_a_figure(tmp_path):
    record = thd_record(tmp_path / "thd.rst", ours="missing")
    with pytest.raises(datasheet.DatasheetError, match="THD at tt"):
        datasheet.thd_caveat(datasheet.Reader(None, partial=False), record)
    partial = datasheet.Reader(None, partial=True)
    assert "gives no pair of figures" in datasheet.thd_caveat(partial, record)
    assert "THD at tt" in partial.missing[0]
    record.write_text(record.read_text().replace("   * - tt\n     - THD", "   * - typical\n     - THD"))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.thd_caveat(datasheet.Reader(None, partial=False), record)


def test_results_agree_with_the_report(tmp_path):
    schematic = run(tmp_path, "schematic", ["fc_typical,tt,200,kHz", "fc_tracking,tt,1,%", "psrr,tt,50,dB"])
    extracted = run(tmp_path, "extracted", ["fc_typical,tt,200,kHz", "fc_tracking,tt,3.2,%", "psrr,tt,50,dB"])
    extracted.statuses = {"fc_typical": "pass", "fc_tracking": "fail", "psrr": "pass"}
    rows = by_row(datasheet.results(ROWS, extracted, schematic, {"model_fc": "later"})[0])
    assert rows["tracking"][5] == "missed; not on the pending list"
    extracted.statuses["fc_tracking"] = "pass"
    with pytest.raises(datasheet.DatasheetError, match="fc_tracking"):
        datasheet.results(ROWS, extracted, schematic, {"model_fc": "later"})


def test_spec_statuses(tmp_path):
    report = {"checks": {"spec": {"items": [{"name": "psrr", "status": "pass"}, {"name": "model_fc", "status": "fail"}]}}}
    assert datasheet.spec_statuses(report, tmp_path) == {"psrr": "pass", "model_fc": "fail"}
    for broken in ({}, {"checks": {"spec": {"items": []}}}, {"checks": {"spec": {"items": [{"name": "psrr", "status": "n/a"}]}}}):
        with pytest.raises(datasheet.DatasheetError):
            datasheet.spec_statuses(broken, tmp_path)


def test_schematic_misses_in_either_order(tmp_path):
    low = ["fc_typical,tt,200,kHz", "fc_tracking,slow_cold,2.9,%", "psrr,tt,50,dB"]
    high = ["fc_typical,tt,200,kHz", "fc_tracking,slow_cold,3.2,%", "psrr,tt,50,dB"]
    found = datasheet.schematic_misses(ROWS, run(tmp_path, "extracted", low), run(tmp_path, "schematic", high))
    assert [(row["name"], ours.value, theirs.value) for row, ours, theirs in found] == [("fc_tracking", 3.2, 2.9)]
    assert datasheet.schematic_misses(ROWS, run(tmp_path, "extracted", high), run(tmp_path, "schematic", low)) == []


def test_words_list():
    assert datasheet.words_list(["tt"]) == "tt"
    assert datasheet.words_list(["tt", "slow_cold", "fast_hot"]) == "tt, slow_cold and fast_hot"


def test_document_with_the_model(tmp_path):
    main = dataclasses.replace(made_up_run(tmp_path, corners=("tt", "slow_cold"), model=("slow_cold",)), whole=False)
    model_bench(main.folder / "spec" / "model" / "tt", log={k: v for k, v in MODEL_LOG.items() if k != "delay_ns"})
    doc = tmp_path / "doc" / "datasheet.md"
    data = datasheet.gather(main, True, tmp_path / "plots", doc)
    schematic = run(tmp_path, "schematic", ["psrr,tt,50,dB"], whole=False)
    text = datasheet.document(main, schematic, datasheet.configs.spec_rows(), data, tmp_path / "plots", doc)
    model = text[text.index("## Model against transistors"):text.index("## Mismatch")]
    assert "| tt | 210 | 5 | 0.7 | 95 | -62 |" in model
    assert "| tt | 24.7 | 80 | 2.5 | not printed | 27 | 54 |" in model
    assert "| slow_cold | 24.7 | 80 | 2.5 | 15 | 27 | 54 |" in model
    assert "| tt | 1 | 210 | 200 | +5.00 | 0.7 | 0.7071 |" in model
    assert "| tt | 0.1 | 19 | 20 | -5.00 | 0.72 | 0.7071 |" in model
    assert "- noise_uv_rms: output noise from 10 Hz to 1 MHz" in model
    assert "](../plots/response.png)" in model


# The run's commit

def fake_git(monkeypatch, tracked, dirty="", changed=0):
    def git(*args):
        if args[0] == "ls-files":
            return "\0".join(tracked) + "\0"
        if args[0] == "status":
            return dirty
        if args[0] == "log":
            return f"{changed}\n"
        if args[0] == "rev-parse":
            return "abc1234\n"
        raise AssertionError(args)
    monkeypatch.setattr(datasheet, "git", git)


def committed_run(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    (tmp_path / "ip").mkdir()
    (tmp_path / "ip" / "ota.sp").write_text(".subckt ota\n.ends ota\n")
    folder = tmp_path / "run"
    folder.mkdir()
    report = {"inputs": {"ip/ota.sp": datasheet.digest(tmp_path / "ip" / "ota.sp"), "build/gone.spice": "0" * 64}}
    (folder / "report.json").write_text(json.dumps(report))
    return folder, report


def test_run_commit_of_a_current_run(tmp_path, monkeypatch):
    folder, report = committed_run(tmp_path, monkeypatch)
    fake_git(monkeypatch, ["ip/ota.sp"])
    assert datasheet.run_commit(folder, report) == "abc1234"


def test_run_commit_of_a_stale_or_changed_run_fails(tmp_path, monkeypatch):
    folder, report = committed_run(tmp_path, monkeypatch)
    fake_git(monkeypatch, ["ip/ota.sp"], changed=int(time.time()) + 3600)
    with pytest.raises(datasheet.DatasheetError, match="after the run"):
        datasheet.run_commit(folder, report)
    fake_git(monkeypatch, ["ip/ota.sp"], dirty=" M ip/ota.sp\n")
    with pytest.raises(datasheet.DatasheetError, match="uncommitted"):
        datasheet.run_commit(folder, report)
    fake_git(monkeypatch, [])
    with pytest.raises(datasheet.DatasheetError, match="no input of the run is a committed file"):
        datasheet.run_commit(folder, report)
    fake_git(monkeypatch, ["ip/ota.sp"])
    (tmp_path / "ip" / "ota.sp").write_text(".subckt ota\nR1 a b 1k\n.ends ota\n")
    with pytest.raises(datasheet.DatasheetError, match="other versions of ip/ota.sp"):
        datasheet.run_commit(folder, report)
    with pytest.raises(datasheet.DatasheetError, match="no inputs"):
        datasheet.run_commit(folder, {})


# The project's own texts

def test_readme_parts(tmp_path, monkeypatch):
    description, diagram, ports = datasheet.readme_parts()
    assert description.startswith("bauxite-biquad is a second-order")
    assert ports[0] == "| Port | Direction | Range |" and len(ports) == 8
    monkeypatch.setattr(datasheet, "README", tmp_path / "README.md")
    (tmp_path / "README.md").write_text("# x\n\nA filter.\n\n| Pin | Kind |\n|---|---|\n")
    with pytest.raises(datasheet.DatasheetError, match="port table"):
        datasheet.readme_parts()


def test_review_finding(tmp_path, monkeypatch):
    assert "below the card's stated Vbe range" in datasheet.review_finding("R9")
    with pytest.raises(datasheet.DatasheetError, match="R99"):
        datasheet.review_finding("R99")


def test_bench_files_missing_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no such file"):
        datasheet.step_curve(tmp_path)
    with pytest.raises(datasheet.DatasheetError, match="no such file"):
        datasheet.psrr_curve(tmp_path, 55.0)
    with pytest.raises(datasheet.DatasheetError, match="no such file"):
        datasheet.response_data(tmp_path)
    with pytest.raises(datasheet.DatasheetError, match="no such file"):
        datasheet.lin_residual(tmp_path / "lin_r1.txt")
