"""The n-well record: its verdict per corner and the netlist it writes."""

import pytest

import nwell

MET = """loop fast_hot: phase_margin_deg=48.5
ac fast_hot: fc_tracking_err_pct=2.7
row fc_typical, missed on the schematic: 257 kHz (at least 190, at most 210) at fast_hot
row loop_margin, met on the schematic: 48.5 deg (at least 45) at fast_hot
row fc_tracking, met on the schematic: 2.7 % (at most 3) at fast_hot
"""

CORNERS_OF = {"fc_typical": ["tt"], "loop_margin": None, "fc_tracking": None}


def test_fc_typical_away_from_tt_is_not_judged():
    assert not nwell.judged_miss(MET, "fast_hot", CORNERS_OF)


def test_fc_typical_at_tt_is_judged():
    assert nwell.judged_miss(MET.replace("fast_hot", "tt"), "tt", CORNERS_OF)


def test_missed_row_fails():
    text = MET.replace("row loop_margin, met", "row loop_margin, missed")
    assert nwell.judged_miss(text, "fast_hot", CORNERS_OF)


def test_missed_row_without_corners_fails():
    text = MET.replace("row fc_typical", "row fc_unknown")
    assert nwell.judged_miss(text, "fast_hot", CORNERS_OF)


def test_rows_of_the_locked_limits_hold_fc_typical_at_tt():
    corners_of = {row["name"]: row.get("corners") for row in nwell.configs.spec_rows()}
    assert corners_of["fc_typical"] == ["tt"]
    assert not nwell.judged_miss(MET, "fast_hot", corners_of)


@pytest.mark.parametrize("bench", ["loop", "ac"])
def test_missing_bench_fails(bench):
    text = "\n".join(line for line in MET.split("\n") if not line.startswith(f"{bench} "))
    assert nwell.judged_miss(text, "fast_hot", CORNERS_OF)


def test_wells_added_once_before_ends():
    text = ".subckt ota s1 s2 VSS\nX1 s1 s2 VSS VSS sg13_hv_nmos w=1u l=1u\n.ends\n"
    out = nwell.with_wells(text, 80e-15).split("\n")
    assert out[2:5] == ["CNWELL_S1 s1 VSS 8e-14", "CNWELL_S2 s2 VSS 8e-14", ".ends"]


def test_netlist_without_ends_fails():
    with pytest.raises(SystemExit):
        nwell.with_wells(".subckt ota s1 s2 VSS\nX1 s1 s2 VSS VSS sg13_hv_nmos\n", 80e-15)
