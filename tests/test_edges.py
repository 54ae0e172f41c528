# ============================================================================
# test_edges.py   lock range summary of the lock-edge sweep
# ============================================================================

from pathlib import Path

import pytest

from lirlock import edges

CASES = Path(__file__).parent / "cases"


def summary():
    with open(CASES / "lock_edges_printout.txt") as handle:
        return edges.ranges(*edges.read(handle))


def test_range_and_gate_sensitivity():
    rows = summary()
    assert rows["tt"]["range_mhz"] == pytest.approx(56.0)
    assert rows["tt"]["gate_mv"] == pytest.approx(8.0)
    assert rows["tt"]["mhz_per_mv"] == pytest.approx(7.0)
    assert rows["ff_cold"]["range_mhz"] == pytest.approx(90.0)
    assert rows["ff_cold"]["mhz_per_mv"] == pytest.approx(10.0)


def test_misses_name_each_budget_line():
    found = edges.misses(summary())
    assert any(line.startswith("ff_cold: range 90.0") for line in found)
    assert not any("largest over smallest" in line for line in found)
    assert not any(line.startswith("tt") for line in found)


def test_ratio_and_side_misses():
    rows = {"tt": {"low_mhz": -28, "high_mhz": 28, "range_mhz": 56},
            "ss_hot": {"low_mhz": -30, "high_mhz": 20, "range_mhz": 50},
            "ff_cold": {"low_mhz": -45, "high_mhz": 45, "range_mhz": 90}}
    found = edges.misses(rows)
    assert "ss_hot: nearer edge 20.0 MHz from the centre, under 22.5" in found
    assert "largest over smallest range 1.80, over 1.75" in found


def test_one_edge_fails():
    lines = ["lock_edges tt direction=1.0 start_mhz=10.0: edge_mhz=27.5"]
    with pytest.raises(edges.EdgeError):
        edges.ranges(*edges.read(lines))


@pytest.mark.parametrize("line", [
    "lock_edges tt direction=1.0 start_mhz=10.0: edge_mhz=nothing",
    "front_rf tt pin_dbm=-50.0: s11_max_db=-18.6",
])
def test_unreadable_line_fails(line):
    with pytest.raises(edges.EdgeError):
        edges.read([line])


def test_empty_printout_fails(tmp_path, capsys):
    path = tmp_path / "empty.txt"
    path.write_text("")
    assert edges.main([str(path)]) == 1
    assert "no lock_edges sweep" in capsys.readouterr().err


def test_summary_prints_each_miss(tmp_path, capsys):
    path = tmp_path / "edges.txt"
    path.write_text((CASES / "lock_edges_printout.txt").read_text())
    assert edges.main([str(path)]) == 0
    out = capsys.readouterr().out
    assert "budget missed, ff_cold: range 90.0 MHz outside 45 to 80" in out
