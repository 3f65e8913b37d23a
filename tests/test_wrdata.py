# ---------------------------------------------------------------------------
# test_wrdata.py  Tests of the shared wrdata table reader
# ---------------------------------------------------------------------------
import pytest

import generate
import wrdata
from wrdata import MeasureError


def test_columns_match_case_insensitively(cases):
    table = wrdata.read_table(cases / "wrdata_mixed_case.txt",
                              ["frequency", "t_re", "T_IM"])
    assert list(table) == ["frequency", "t_re", "T_IM"]
    assert table["frequency"].tolist() == [1.0, 10.0]
    assert table["t_re"].tolist() == [2.0, 4.0]
    assert table["T_IM"].tolist() == [-3.0, -5.0]


@pytest.mark.parametrize("name, columns, words", [
    ("ac_garbled.txt", ["frequency"], "line 4: '-5.000000Oe"),
    ("wrdata_short_row.txt", ["time"], "line 3: 1 fields"),
    ("wrdata_nan.txt", ["time", "v_out"], "line 3: column 'v_out' is nan"),
    ("wrdata_header_only.txt", ["time"], "no data rows"),
    ("wrdata_no_header.txt", ["time"], "not column names"),
    ("wrdata_two_scales.txt", ["frequency"], "appears 2 times"),
])
def test_bad_tables_raise(cases, name, columns, words):
    with pytest.raises(MeasureError, match=words):
        wrdata.read_table(cases / name, columns)


def test_relative_path_follows_signoff_dir(cases, cli, tmp_path,
                                           monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(cases))
    table = wrdata.read_table("wrdata_mixed_case.txt", ["t_re"])
    assert table["t_re"].tolist() == [2.0, 4.0]
    result = cli("psr.py", "psr_single_pole.txt", cwd=tmp_path,
                 signoff_dir=cases)
    assert result.returncode == 0, result.stderr
    assert set(result.figures) == {"psr_dc_db", "psr_10k_db", "psr_100k_db"}
    assert cli("psr.py", "psr_single_pole.txt",
               cwd=tmp_path).returncode == 1


def test_number_format():
    assert wrdata.number(52.31) == "52.31"
    assert wrdata.number(180.0) == "180"
    assert wrdata.number(-0.0) == "0"
    assert wrdata.number(1.23456789e-5) == "0.0000123457"
    with pytest.raises(MeasureError):
        wrdata.number(float("nan"))


def test_cases_match_their_generator(cases, tmp_path):
    generate.main(tmp_path)
    for fresh in sorted(tmp_path.glob("*.txt")):
        kept = (cases / fresh.name).read_text().split()
        made = fresh.read_text().split()
        assert len(kept) == len(made), fresh.name
        for old, new in zip(kept, made):
            try:
                close = old == new or float(old) == pytest.approx(
                    float(new), rel=1e-6, abs=1e-15)
            except ValueError:
                close = False
            assert close, f"{fresh.name}: {old} against {new}"
