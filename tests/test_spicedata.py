import numpy as np
import pytest

from bauxite import spicedata
from conftest import CASES


def test_real_table_drops_repeated_scale():
    table = spicedata.read_table(CASES / "table_real.txt")
    assert table.rows == 3
    assert table.names == ["i-sweep", "v(a)", "@n.x1.xm1.nsg13_hv_nmos[vds]"]
    np.testing.assert_allclose(table.scale, [1e-5, 5e-6, 1e-6])
    np.testing.assert_allclose(table.real("V(A)"), [1.2, 1.1, 1.0])
    assert table.real("@n.x1.xm1.nsg13_hv_nmos[vds]")[2] == -0.3
    with pytest.raises(spicedata.SpiceDataError, match="real where a complex"):
        table.complex("v(a)")
    with pytest.raises(spicedata.SpiceDataError, match="no column"):
        table.real("v(b)")


def test_complex_columns_pair_up():
    table = spicedata.read_table(CASES / "table_complex.txt")
    np.testing.assert_allclose(table.complex("v(out)"), [1 - 2j, 0.5 + 0.25j])
    np.testing.assert_allclose(table.complex("i(vprobe)"), [0.3 + 0.4j, -0.1])
    assert spicedata.read_constant(table, "k") == 7.0
    with pytest.raises(spicedata.SpiceDataError, match="complex where a real"):
        table.real("v(out)")


def test_constant_and_single_values(tmp_path):
    from conftest import write_wrdata
    table = spicedata.read_table(write_wrdata(tmp_path / "t.txt", "time", [0, 1, 2], {"k": np.array([1.0, 1.0, 2.0])}))
    with pytest.raises(spicedata.SpiceDataError, match="varies"):
        spicedata.read_constant(table, "k")
    (tmp_path / "op.txt").write_text(" a               v(b)\n 1.0e+00  5.0e-01\n")
    assert spicedata.read_single(tmp_path / "op.txt", "v(b)") == 0.5
    with pytest.raises(spicedata.SpiceDataError, match="3 rows"):
        spicedata.read_single(tmp_path / "t.txt", "k")


@pytest.mark.parametrize("name, message", [
    ("table_short_row.txt", "1 fields where the header has 2"),
    ("table_garbled.txt", "not a number"),
    ("table_nan.txt", "not finite"),
    ("absent.txt", "no such file"),
])
def test_defects_fail(name, message):
    with pytest.raises(spicedata.SpiceDataError, match=message):
        spicedata.read_table(CASES / name)


def test_empty_and_headless_files_fail(tmp_path):
    (tmp_path / "empty.txt").write_text("\n\n")
    with pytest.raises(spicedata.SpiceDataError, match="empty"):
        spicedata.read_table(tmp_path / "empty.txt")
    (tmp_path / "header.txt").write_text(" time v(out)\n")
    with pytest.raises(spicedata.SpiceDataError, match="no data rows"):
        spicedata.read_table(tmp_path / "header.txt")
    (tmp_path / "scale.txt").write_text(" time v(a) time\n 0 1 0\n 1 2 5\n")
    with pytest.raises(spicedata.SpiceDataError, match="differs from the scale"):
        spicedata.read_table(tmp_path / "scale.txt")
