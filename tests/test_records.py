import tomllib

import numpy as np
import pytest

import crossings
import mismatch
import offset_groups
from bauxite import configs


def test_crossing_summary_line_parsed():
    found = crossings.parse("ac ss_cold_bcs: fc_top_khz=162.2, q_err_pct=1.6728, dc_gain_db=-0.00059", "ac", "ss_cold_bcs")
    assert found == {"fc_top_khz": 162.2, "q_err_pct": 1.6728, "dc_gain_db": -0.00059}


@pytest.mark.parametrize("line", [
    "ac ss_cold_bcs: ngspice: Error: The operating point could not be simulated successfully.",
    "ac ss_cold_bcs: fc_top_khz=abc",
    "ac tt: fc_top_khz=162.2",
])
def test_crossing_failed_or_garbled_line_raises(line):
    with pytest.raises(ValueError):
        crossings.parse(line, "ac", "ss_cold_bcs")


@pytest.mark.parametrize("value, status", [(-0.5, "missed"), (0.0, "met"), (12.0, "met")])
def test_crossing_judge_lower_bound(value, status):
    assert crossings.judge({"min": 0}, value) == status


@pytest.mark.parametrize("value, status", [(2.99, "met"), (3.01, "missed")])
def test_crossing_judge_upper_bound(value, status):
    assert crossings.judge({"max": 3}, value) == status


def test_crossing_rows_cover_the_benches_and_skip_typical_only():
    judged = {row["name"]: flag for row, flag in crossings.rows()}
    assert judged["fc_tracking"] and judged["loop_margin"] and judged["headroom_every_corner"]
    assert judged["fc_typical"] is False
    assert "power" not in judged and "offset" not in judged
    assert "fc_tracking_crossings" not in judged


def test_crossing_doc_lists_misses_and_failed_runs(tmp_path):
    results = {}
    for point in crossings.POINTS:
        for names in crossings.BLOCKS.values():
            for bench in names:
                results[point, bench] = ({}, None)
    results["ss_cold_bcs", "loop"] = ({"phase_margin_deg": 41.0}, None)
    results["tt_hot_3v6", "ac"] = (None, "ngspice: Error: no convergence")
    text = crossings.generated(results, "abc1234")
    assert "- ss_cold_bcs: loop_margin at 41 deg (at least 45)" in text
    assert "- tt_hot_3v6: ac did not run: ngspice: Error: no convergence" in text
    assert "- tt_cold_3v0: lin printed no gm_lin_err_pct" in text


def test_offset_record_known_answer():
    values = [-6.0, -2.0, 0.0, 2.0, 6.0] * 10
    record = mismatch.offset_record(values)
    sigma = np.std(values, ddof=1)
    assert record["mean"] == pytest.approx(0.0)
    assert record["sigma"] == pytest.approx(sigma)
    assert record["high"] == pytest.approx(3 * sigma)
    assert record["least"] == -6.0 and record["greatest"] == 6.0


@pytest.mark.parametrize("scale, expected", [(1.0, 0.0), (20.0, 1.0)])
def test_miss_rate_ends(scale, expected):
    values = np.linspace(-1, 1, 300) * scale
    # sigma 0.58 never reaches 20 mV at 3 sigma; sigma 11.6 plus a mean of 5 always does
    assert mismatch.miss_rate(values + (0 if scale == 1 else 5), draws=500) == pytest.approx(expected)


def test_miss_rate_needs_enough_samples():
    with pytest.raises(configs.ConfigError, match="fewer than a set of 30"):
        mismatch.miss_rate(np.zeros(10))


def test_frozen_netlist_marks_devices_outside_the_group():
    text = "\n".join([
        "XMP3 M3 G3 VDD VDD sg13_hv_pmos w=60u l=3u $ mirror",
        "XQ1_000 VB VB A VSS npn13G2 selft=0",
        "XRS S1 S2 VSS rppd w=1u l=154u b=0",
        "CW1 S1 VSS 10f",
    ])
    frozen, varied = offset_groups.frozen(text, r"XQ[1-4]_\d+")
    lines = frozen.split("\n")
    assert varied == 1
    assert lines[0] == "XMP3 M3 G3 VDD VDD sg13_hv_pmos w=60u l=3u mm_ok=0 $ mirror"
    assert lines[1] == "XQ1_000 VB VB A VSS npn13G2 selft=0"
    assert lines[2].endswith("b=0 mm_ok=0")
    assert lines[3] == "CW1 S1 VSS 10f"
    _, varied = offset_groups.frozen(text)
    assert varied == 0


def copied_ip(tmp_path, monkeypatch, module):
    """The tree's ip/ files in tmp_path, with the module and bauxite.configs rooted there."""
    (tmp_path / "ip").mkdir()
    for name in ("ota.sp", "ota_core.sp", "bias.sp"):
        (tmp_path / "ip" / name).write_text((configs.ROOT / "ip" / name).read_text())
    monkeypatch.setattr(configs, "ROOT", tmp_path)
    monkeypatch.setattr(module, "ROOT", tmp_path)


def test_offset_group_spans_the_ota_and_its_core(tmp_path, monkeypatch):
    copied_ip(tmp_path, monkeypatch, offset_groups)
    monkeypatch.setattr(offset_groups, "OUT", tmp_path / "build" / "offset_groups")
    config, varied = offset_groups.write_group("input_pair")
    # M1, M2 and RS in the core, RCS1 and RCS2 in the OTA
    assert varied == 5
    folder = tmp_path / "build" / "offset_groups" / "input_pair"
    cells = tomllib.loads(config.read_text())["cell"]
    assert cells == [{"name": "ota", "schematic": ["build/offset_groups/input_pair/ota.sp",
                                                   "build/offset_groups/input_pair/ota_core.sp"]}]
    core = (folder / "ota_core.sp").read_text()
    assert "\nXM1 D1 INP S1 S1 sg13_hv_pmos w=20u l=2u ng=4 as=3.4p ad=3.4p ps=25.4u pd=25.4u $" in core
    assert "XMF1 F1 D1 K1 VSS sg13_hv_nmos w=16u l=2u ng=2 as=5.44p ad=5.44p ps=32.7u pd=32.7u mm_ok=0 $" in core
    assert "XRCS1 S1 CSA VSS rppd w=0.5u l=38.5u b=0 $" in (folder / "ota.sp").read_text()
    assert "mm_ok" not in next(line for line in (folder / "ota.sp").read_text().split("\n") if line.startswith("XCORE"))
    _, varied = offset_groups.write_group("servo")
    assert varied == 11


def test_offset_group_of_no_device_fails(tmp_path, monkeypatch):
    copied_ip(tmp_path, monkeypatch, offset_groups)
    monkeypatch.setattr(offset_groups, "OUT", tmp_path / "build" / "offset_groups")
    monkeypatch.setitem(offset_groups.GROUPS, "nothing", ("ota", r"XNOTHERE"))
    with pytest.raises(SystemExit, match="matches no device"):
        offset_groups.write_group("nothing")


@pytest.mark.parametrize("limits, count", [((None, 3), 2), ((1, None), 1), ((1, 3), 3)])
def test_outside_counts_both_ends(limits, count):
    assert mismatch.outside([0.5, 2.0, 3.5, 4.0], limits) == count


def test_commit_names_the_tree_and_ignores_what_it_is_told(tmp_path, monkeypatch):
    import subprocess

    import records

    def git(*args):
        subprocess.run(["git", "-C", str(tmp_path), *args], check=True, capture_output=True)

    git("init", "-q")
    for name in ("ip.sp", "record.rst"):
        (tmp_path / name).write_text("one\n")
    git("add", ".")
    git("-c", "user.name=x", "-c", "user.email=x@x", "commit", "-q", "-m", "first")
    monkeypatch.setattr(records, "ROOT", tmp_path)
    head = records.commit()
    assert len(head) >= 7 and "uncommitted" not in head
    (tmp_path / "record.rst").write_text("two\n")
    assert records.commit() == head + " with uncommitted changes"
    assert records.commit(ignore=("record.rst",)) == head
    (tmp_path / "ip.sp").write_text("two\n")
    assert records.commit(ignore=("record.rst",)) == head + " with uncommitted changes"
