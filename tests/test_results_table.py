# ==========================================================================
# test_results_table.py   Specification table from a sign-off run
# ==========================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import results_table  # noqa: E402

CASE = ROOT / "tests" / "cases" / "results" / "values.csv"


def cells_of(text, name):
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if f"(``{name}``)" in line)
    return [line.strip()[2:] for line in lines[start + 1:start + 6]]


def test_worst_per_corner_in_either_order():
    values = results_table.read_values(CASE)
    text = results_table.table(values, "a test")
    # a minimum limit keeps the lowest, a maximum limit the highest, in both orders
    assert cells_of(text, "amp_gain_slow") == ["≥ 26 dB", "31", "—", "27.5", "schematic"]
    assert cells_of(text, "density_slow") == ["≤ 0.02", "0.0117", "0.0078", "—", "extracted core"]


def test_rows_without_values_say_not_run():
    text = results_table.table(results_table.read_values(CASE), "a test")
    assert cells_of(text, "sndr_slow")[-1] == "not run"


def test_garbled_value_fails(tmp_path):
    bad = tmp_path / "values.csv"
    bad.write_text(CASE.read_text().replace("27.5", "n/a"))
    with pytest.raises(results_table.TableError):
        results_table.read_values(bad)


def test_wrong_header_or_empty_file_fails(tmp_path):
    bad = tmp_path / "values.csv"
    bad.write_text("name,value\namp_gain_slow,31\n")
    with pytest.raises(results_table.TableError):
        results_table.read_values(bad)
    bad.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(results_table.TableError):
        results_table.read_values(bad)


def test_missing_file_fails(tmp_path):
    with pytest.raises(results_table.TableError):
        results_table.main([str(tmp_path / "none.csv"), "a test"])


def test_readme_without_markers_fails(tmp_path, monkeypatch):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "doc").mkdir()
    (tmp_path / "signoff" / "fagusdelta.limits.toml").write_text(
        (ROOT / "signoff" / "fagusdelta.limits.toml").read_text())
    (tmp_path / "README.md").write_text("# no markers\n")
    monkeypatch.setattr(results_table, "ROOT", tmp_path)
    with pytest.raises(results_table.TableError):
        results_table.main([str(CASE), "a test"])
    assert not (tmp_path / "doc" / "results.rst").exists()


def test_readme_table_is_replaced(tmp_path, monkeypatch):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "doc").mkdir()
    (tmp_path / "signoff" / "fagusdelta.limits.toml").write_text(
        (ROOT / "signoff" / "fagusdelta.limits.toml").read_text())
    (tmp_path / "README.md").write_text(
        f"# x\n\n{results_table.START}\nSTALE TABLE\n{results_table.END}\n\nafter\n")
    monkeypatch.setattr(results_table, "ROOT", tmp_path)
    results_table.main([str(CASE), "a test"])
    text = (tmp_path / "README.md").read_text()
    assert "STALE TABLE" not in text and text.endswith("after\n")
    assert "| 31 | — | 27.5 | schematic |" in text
