# ============================================================================
# test_waveform.py     wrdata tables under schematic and extracted names
# ============================================================================

import pytest

from gainbridge import waveform
from gainbridge.spice import SpiceError

COLUMNS = ("v(out)", "v(xdut.xls_pha.n)", "v(xdut.xif.xls_pha.nb)")


def write(path, header, rows=((0.0, 1.0, 2.0, 3.0), (1e-9, 1.5, 2.5, 3.5))):
    lines = [" ".join(header)] + [" ".join(f"{value:g}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_extracted_names():
    assert waveform.extracted_name("v(xdut.xif.xls_pha.n)") == "v(xdut.xif_xls_pha_n)"
    assert waveform.extracted_name("v(xdut.gpa)") == "v(xdut.gpa)"
    assert waveform.extracted_name("v(out)") == "v(out)"
    assert waveform.extracted_name("i(vdd)") == "i(vdd)"


def test_schematic_header(tmp_path):
    table = waveform.read_table(write(tmp_path / "t.data", ("time", *COLUMNS)), COLUMNS)
    assert table["v(xdut.xls_pha.n)"][1] == pytest.approx(2.5)


def test_extracted_header_reads_under_schematic_names(tmp_path):
    header = ("time", "v(out)", "v(xdut.xls_pha_n)", "v(xdut.xif_xls_pha_nb)")
    table = waveform.read_table(write(tmp_path / "t.data", header), COLUMNS)
    assert table["v(xdut.xif.xls_pha.nb)"][0] == pytest.approx(3.0)
    assert table["v(out)"][1] == pytest.approx(1.5)


def test_mixed_header_fails(tmp_path):
    header = ("time", "v(out)", "v(xdut.xls_pha_n)", "v(xdut.xif.xls_pha.nb)")
    with pytest.raises(SpiceError, match="columns"):
        waveform.read_table(write(tmp_path / "t.data", header), COLUMNS)


def test_swapped_columns_fail(tmp_path):
    header = ("time", "v(xdut.xls_pha_n)", "v(out)", "v(xdut.xif_xls_pha_nb)")
    with pytest.raises(SpiceError, match="columns"):
        waveform.read_table(write(tmp_path / "t.data", header), COLUMNS)
