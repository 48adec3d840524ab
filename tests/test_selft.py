import pytest

import selft
from conftest import CASES


def test_every_npn_gets_selft_zero():
    text = selft.add_selft((CASES / "extracted_small.spice").read_text(), expected=3)
    npn = [line for line in text.splitlines() if "npn13g2" in line]
    assert len(npn) == 3
    assert all(line.endswith("selft=0") for line in npn)
    assert "selft=1" not in text
    assert "X2 c3 a t VSS npn13g2 nx=1 selft=0" in text


def test_other_lines_are_kept():
    source = (CASES / "extracted_small.spice").read_text()
    text = selft.add_selft(source, expected=3)
    assert "X4 VDD pu1 VSS rppd l=77u w=0.5u b=0" in text
    assert "selft" not in " ".join(line for line in text.splitlines() if "npn13g2" not in line)
    assert text.count("\nCw") == source.count("\nCw")


def test_wrong_count_fails():
    with pytest.raises(selft.SelftError, match="found 3 npn13G2 instances, expected 512"):
        selft.add_selft((CASES / "extracted_small.spice").read_text())


def test_garbled_npn_line_fails():
    text = (CASES / "extracted_small.spice").read_text().replace("X1 vb vb a VSS npn13g2 nx=1", "X1 vb vb a")
    with pytest.raises(selft.SelftError, match="found 2"):
        selft.add_selft(text, expected=3)


def test_missing_file_fails(tmp_path, capsys):
    assert selft.main(["selft.py", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
    assert "selft:" in capsys.readouterr().err
