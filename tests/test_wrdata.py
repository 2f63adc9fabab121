# ------------------------------------------------------------------------------
# test_wrdata.py: reading ngspice wrdata files, good and garbled
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from pocna import MeasurementError, WrdataError, read_wrdata, read_wrdata_blocks

CASES = Path(__file__).parent / "cases"


# ---- Layouts -----------------------------------------------------------------

def test_transient_columns_are_real():
    data = read_wrdata(CASES / "tran_rc.dat", vectors=["v(in)", "v(out)"], scale="time")
    assert data.scale_name == "time"
    assert data.names == ["v(in)", "v(out)"]
    assert data.scale[1] == pytest.approx(1e-7)
    assert data.vector("v(out)")[3] == pytest.approx(5.06018411e-07)
    assert not np.iscomplexobj(data.vector("v(in)"))


def test_ac_pairs_become_complex_and_real_vectors_stay_real():
    data = read_wrdata(CASES / "ac_rc.dat", scale="frequency")
    assert data.names == ["v(out)", "vdb(out)", "v(in) - v(out)"]

    out = data.vector("v(out)")
    assert out[2] == pytest.approx(0.5 - 0.5j)
    assert out[0].imag < 0
    assert not np.iscomplexobj(data.vector("vdb(out)"))
    assert data.vector("vdb(out)")[2] == pytest.approx(20 * np.log10(abs(out[2])), abs=1e-6)
    assert data.vector("v(in) - v(out)") == pytest.approx(1 - out)


def test_names_longer_than_the_column_width():
    data = read_wrdata(CASES / "ac_long_name.dat")
    assert data.names == ["a_really_long_vector_name_here", "v(x)"]
    assert data.vector("a_really_long_vector_name_here")[1] == pytest.approx(
        9.98004986e-01 - 3.15281718e-02j)
    assert data.vector("v(x)") == pytest.approx([1.0, 2.0])


def test_lookup_ignores_case_and_takes_differences():
    data = read_wrdata(CASES / "tran_rc.dat")
    assert "V(OUT)" in data
    difference = data.vector("V(in)", minus="v(out)")
    assert difference == pytest.approx(data.vector("v(in)") - data.vector("v(out)"))


def test_appended_blocks_are_read_one_per_run():
    blocks = read_wrdata_blocks(CASES / "appended.dat", vectors=["v(out)"], scale="frequency")
    assert len(blocks) == 2
    assert blocks[0].vector("v(out)")[1] == pytest.approx(9.99960523e-01 - 6.28293727e-03j)
    assert blocks[1].vector("v(out)")[1] == pytest.approx(9.99842111e-01 - 1.25643865e-02j)
    assert len(read_wrdata_blocks(CASES / "ac_rc.dat")) == 1


def test_appended_blocks_are_refused_as_one_run():
    with pytest.raises(WrdataError, match="2 appended blocks"):
        read_wrdata(CASES / "appended.dat")


def test_appended_block_without_rows_or_with_another_header_is_refused(tmp_path):
    text = (CASES / "appended.dat").read_text().splitlines()
    path = tmp_path / "broken.dat"
    path.write_text("\n".join(text[:4]) + "\n")
    with pytest.raises(WrdataError, match="no data rows"):
        read_wrdata_blocks(path)

    path.write_text("\n".join(text[:3] + [text[3].replace("v(out)", "v(x)  ")] + text[4:]) + "\n")
    with pytest.raises(WrdataError, match=":4: 'frequency' is not a number"):
        read_wrdata_blocks(path)


def test_package_error_is_a_value_error():
    assert issubclass(WrdataError, MeasurementError)
    assert issubclass(MeasurementError, ValueError)


# ---- Refused input -----------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("empty.dat", "empty"),
    ("blank.dat", "empty"),
    ("header_only.dat", "no data rows"),
    ("no_header.dat", "wr_vecnames"),
    ("truncated_row.dat", r"truncated_row.dat:4: 2 numbers"),
    ("text_in_number.dat", r"text_in_number.dat:3: 'overflow' is not a number"),
    ("nan.dat", r"nan.dat:3: column 3 holds nan"),
    ("inf.dat", r"inf.dat:3: column 2 holds inf"),
    ("header_mismatch.dat", "header names 3 columns"),
    ("repeated_scale.dat", "wr_singlescale"),
])
def test_garbled_file_is_refused(name, message):
    with pytest.raises(WrdataError, match=message):
        read_wrdata(CASES / name)


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(WrdataError, match="no such file"):
        read_wrdata(tmp_path / "absent.dat")


def test_missing_vector_is_refused():
    with pytest.raises(WrdataError, match=r"no vector 'v\(outp\)'.*v\(in\), v\(out\)"):
        read_wrdata(CASES / "tran_rc.dat", vectors=["v(outp)"])


def test_unexpected_scale_is_refused():
    with pytest.raises(WrdataError, match="scale is 'time', expected 'frequency'"):
        read_wrdata(CASES / "tran_rc.dat", scale="frequency")


def test_ambiguous_repeats_are_refused(tmp_path):
    path = tmp_path / "triple.dat"
    path.write_text(" frequency       v(a)            v(a)            v(a)           \n"
                    " 1.0e+00  1.0e+00  2.0e+00  3.0e+00 \n")
    with pytest.raises(WrdataError, match="ambiguous"):
        read_wrdata(path)

    path.write_text(" time            v(a)            v(a)           \n"
                    " 0.0e+00  1.0e+00  2.0e+00 \n")
    with pytest.raises(WrdataError, match="ambiguous"):
        read_wrdata(path)


def test_binary_file_is_refused(tmp_path):
    path = tmp_path / "raw.dat"
    path.write_bytes(b"\x00\xff\xfe binary")
    with pytest.raises(WrdataError, match="cannot be read"):
        read_wrdata(path)
