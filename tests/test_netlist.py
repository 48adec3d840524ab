import pytest

from bauxite import netlist
from conftest import CASES, ROOT


def test_gain_cell_has_512_separate_npn():
    count = netlist.count_npn(netlist.read(ROOT / "ip" / "ota.sp", ROOT / "ip" / "ota_core.sp"), "ota")
    assert count.separate == 512
    assert count.merged == []
    assert count.heated == 0


def test_flat_cell_names_nets_as_the_extraction(tmp_path):
    path = tmp_path / "two.sp"
    path.write_text(".subckt top A B\nXC A B core\nCW1 A 0 1f\n.ends top\n"
                    ".subckt core P Q\nXM1 D1 P Q 0 sg13_hv_nmos w=1u l=1u\nC1 D1 Q 2f\n.ends core\n")
    flat = netlist.flat_cell(netlist.read(path), "top")
    assert flat.ports == ["A", "B"]
    assert [one.text() for one in flat.elements] == ["xc_xm1 xc_d1 a b 0 sg13_hv_nmos w=1u l=1u", "C_xc_c1 xc_d1 b 2f", "CW1 a 0 1f"]
    # a net that the hierarchy already has under the flat name fails
    path.write_text(path.read_text().replace("CW1 A 0 1f", "CW1 xc_d1 0 1f"))
    with pytest.raises(netlist.NetlistError, match="already has"):
        netlist.flat_cell(netlist.read(path), "top")


def test_flat_ota_finds_the_feedback_nets_of_the_extraction():
    flat = netlist.flat_cell(netlist.read(ROOT / "ip" / "ota.sp", ROOT / "ip" / "ota_core.sp"), "ota")
    nets = {net for one in flat.elements for net in one.nodes}
    assert {"xcore_d1", "xcore_d2", "xcore_gv", "s1", "s2", "vb"} <= nets
    assert len([one for one in flat.elements if one.kind == "npn"]) == 512


def test_merged_npn_are_flagged():
    count = netlist.count_npn(netlist.read(CASES / "npn_merged.sp"), "ota")
    assert count.separate == 0
    assert len(count.merged) == 4
    assert "m=128" in count.merged[0]


def test_copies_through_hierarchy_and_nx():
    count = netlist.count_npn(netlist.read(CASES / "npn_nested.sp"), "ota")
    # XP1 gives two, XQ4 one; XP2 (m=2) and XQ3 (Nx=4) are merges
    assert count.separate == 3
    assert sorted(message.split()[0] for message in count.merged) == ["XP2", "XQ3"]
    assert any("nx=4" in message.lower() for message in count.merged)
    # only XQ4 carries selft=0
    assert count.heated == 2


def test_extracted_npn_without_selft_are_heated(tmp_path):
    path = tmp_path / "extracted.sp"
    path.write_text(".subckt ota VDD VSS\nXQ1 C B E VSS npn13g2 nx=1\nXQ2 C B E VSS npn13g2 nx=1 selft=0\n"
                    "XQ3 C B E VSS npn13g2 selft=1\n.ends ota\n")
    count = netlist.count_npn(netlist.read(path), "ota")
    assert (count.separate, count.heated) == (3, 2)


def test_shorted_mos_are_dummies():
    def mos(name, drain, source):
        return netlist.Placed((name,), netlist.Element(name, [drain, "g", source, "0"], "sg13_hv_nmos", [], "test"), [drain, "g", source, "0"])
    working, dummies = netlist.shorted([mos("xa", "0", "0"), mos("xb", "d", "0"), mos("xc", "vdd", "vdd")])
    assert [one.name for one in working] == ["xb"]
    assert [one.name for one in dummies] == ["xa", "xc"]


def test_model_card_npn_counts(tmp_path):
    path = tmp_path / "cards.sp"
    path.write_text(".subckt ota C B E S\nQ1 C B E S npn13G2\nQ2 C B E S npn13G2 m=4\n.ends ota\n")
    count = netlist.count_npn(netlist.read(path), "ota")
    assert count.separate == 1
    assert len(count.merged) == 1


def test_count_fails_on_unknown_subcircuit(tmp_path):
    path = tmp_path / "lost.sp"
    path.write_text(".subckt ota A B\nX1 A B lost_cell\n.ends ota\n")
    with pytest.raises(netlist.NetlistError, match="defined nowhere"):
        netlist.count_npn(netlist.read(path), "ota")


def test_read_follows_include_and_continuation():
    circuit = netlist.read(CASES / "netlist_main.sp")
    stage = circuit.subcircuit("stage")
    load = stage.elements[0]
    assert load.params == ["w=2u", "l=1u"]
    assert load.kind == "mos"
    assert [one.kind for one in stage.elements] == ["mos", "mos", "npn"]
    assert circuit.subcircuit("TOP").ports == ["VDD", "VSS", "IN", "OUT"]
    with pytest.raises(netlist.NetlistError, match="no .subckt"):
        circuit.subcircuit("missing")


def test_flatten_names_and_nets():
    circuit = netlist.read(CASES / "netlist_main.sp")
    top = [netlist.Element("XT", ["vdd", "0", "in", "out"], "top", [], "test")]
    mos, npn = netlist.mos_and_npn(circuit, top)
    assert [one.name for one in mos] == ["xt.x1.xmp", "xt.x1.xmn", "xt.x2.xmp", "xt.x2.xmn"]
    assert mos[0].spice_name == "n.xt.x1.xmp.nsg13_hv_pmos"
    assert mos[0].nets == ["xt.mid", "xt.mid", "vdd", "vdd"]
    assert mos[3].nets == ["out", "xt.mid", "0", "0"]
    assert [one.nets for one in npn] == [["xt.mid", "xt.mid", "0", "0"], ["out", "out", "0", "0"]]


def test_read_rejects_broken_files(tmp_path):
    path = tmp_path / "broken.sp"
    path.write_text(".subckt a X\nR1 X 0 1k\n")
    with pytest.raises(netlist.NetlistError, match="no .ends"):
        netlist.read(path)
    path.write_text(".subckt a X\n.ends a\n.subckt a X\n.ends a\n")
    with pytest.raises(netlist.NetlistError, match="defined twice"):
        netlist.read(path)
    path.write_text("+ w=1u\n")
    with pytest.raises(netlist.NetlistError, match="continuation"):
        netlist.read(path)
    with pytest.raises(netlist.NetlistError, match="no such file"):
        netlist.read(tmp_path / "absent.sp")
    path.write_text(".subckt a D G S B\nXM D G S B sg13_hv_nmos w=1u 2\n.ends a\n")
    with pytest.raises(netlist.NetlistError, match="positional word"):
        netlist.read(path)


def test_number():
    assert netlist.number("128") == 128
    assert netlist.number("2.5u") == pytest.approx(2.5e-6)
    assert netlist.number("1meg") == pytest.approx(1e6)
    assert netlist.number("{2}") == 2
    assert netlist.number("{2*64}") is None


def test_bias_fd_is_bias_with_two_more_copies():
    circuit = netlist.read(ROOT / "ip" / "bias.sp", ROOT / "ip" / "bias_fd.sp")
    bias, bias_fd = circuit.subcircuit("bias"), circuit.subcircuit("bias_fd")
    four = [one.text() for one in bias.elements]
    six = [one.text() for one in bias_fd.elements]
    # every element of bias, unchanged and in its order
    assert [line for line in six if line in four] == four
    # copies 5 and 6 repeat copy 4, with its name and nets renumbered, except that the IY copies
    # for the common-mode feedback have no cascode: MY drains straight into IYI

    def renumbered(one, copy):
        words = [word[:-1] + copy if word.endswith("4") else word for word in [one.name, *one.nodes]]
        return netlist.Element(words[0], words[1:], one.model, one.params, one.source)

    expected = []
    for copy in "56":
        for one in bias.elements:
            if not one.name.endswith("4") or one.name.upper() in ("XMCY4", "CWDY4"):
                continue
            made = renumbered(one, copy)
            if made.name.upper() == f"XMY{copy}":
                made = netlist.Element(made.name, [f"IYI{copy}", *made.nodes[1:]], made.model, made.params, made.source)
            expected.append(made.text())
    assert sorted(line for line in six if line not in four) == sorted(expected)
    assert bias_fd.ports == bias.ports[:8] + ["IXI5", "IXI6"] + bias.ports[8:] + ["IYI5", "IYI6"]
