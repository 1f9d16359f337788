import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import datasheet_table as table  # noqa: E402

CASES = ROOT / "tests" / "cases" / "datasheet"
POWER = {"name": "power", "figure": "power.supply_current_ua", "max": 1.5, "unit": "uA"}
RATIO = {"name": "range_ratio", "figure": "transfer.range_ratio", "min": 3.8, "max": 4.2}
TAIL = {"name": "tail_headroom", "figure": "tail.tail_margin_mv", "min": 0, "unit": "mV"}


def test_margins_of_each_kind_of_limit():
    assert table.margin(POWER, 1.2) == pytest.approx(0.3)
    assert table.margin(TAIL, 12.0) == pytest.approx(12.0)
    assert table.margin(RATIO, 4.1) == pytest.approx(0.1)  # nearer the upper limit
    assert table.margin(RATIO, 3.85) == pytest.approx(0.05)  # nearer the lower limit
    assert table.margin(POWER, 1.7) == pytest.approx(-0.2)


def test_rows_from_a_known_run():
    rows = table.lines("nenpix", [POWER, RATIO, TAIL], table.values(CASES / "values.csv"))
    assert [row[2] for row in rows] == ["tt", "tt", "ss_cold", "ss_cold"]
    assert rows[0][1] == "at most 1.5 uA" and rows[0][-1] == "met"
    assert rows[2][1] == "3.8 to 4.2" and rows[2][4] == "0.05"
    assert rows[3][-1] == "missed" and rows[3][5] == "schematic comparator"


def test_a_row_without_a_figure_fails():
    with pytest.raises(table.TableError):
        table.lines("nenpix", [POWER, {**TAIL, "name": "absent"}], table.values(CASES / "values.csv"))


def test_garbled_or_missing_values_fail(tmp_path):
    with pytest.raises(table.TableError):
        table.values(CASES / "garbled.csv")
    with pytest.raises(table.TableError):
        table.values(tmp_path / "missing.csv")
