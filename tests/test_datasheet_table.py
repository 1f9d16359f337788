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


def test_a_pending_row_stands_open_without_a_figure():
    absent = {**TAIL, "name": "absent"}
    rows = table.lines("nenpix", [POWER, absent], table.values(CASES / "values.csv"), {"nenpix:spec:absent"})
    assert rows[-1][0] == "absent" and rows[-1][-1] == "open (signoff/pending)"
    with pytest.raises(table.TableError):
        table.lines("pixel", [POWER, absent], table.values(CASES / "values.csv"), {"nenpix:spec:absent"})


def test_pending_keys(tmp_path):
    (tmp_path / "pending").write_text("nenpix:spec:tile_frame   not built\n\nsquare_pixel   block not built\n")
    assert table.pending(tmp_path / "pending") == {"nenpix:spec:tile_frame", "square_pixel"}
    with pytest.raises(table.TableError):
        table.pending(tmp_path / "missing")
