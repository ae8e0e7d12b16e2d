import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import core  # noqa: E402


def netlist_width(path, device):
    text = (ROOT / path).read_text()
    return float(re.search(rf"^{device} .* w=([0-9.]+)", text, re.M).group(1))


def test_dac_groups_fill_the_grid_once():
    placement = core.place_units()
    assert len(placement) == core.COLUMNS * core.ROWS
    for name, count, _ in core.GROUPS:
        assert sum(1 for group in placement.values() if group == name) == count
    assert placement[(core.COLUMNS // 2, core.ROWS // 2)] == "b0"


def test_dac_groups_centred():
    placement = core.place_units()
    for name, _, _ in core.GROUPS:
        cells = [cell for cell, group in placement.items() if group == name]
        assert sum(c for c, _ in cells) / len(cells) == pytest.approx((core.COLUMNS - 1) / 2, abs=1e-9)
        assert sum(r for _, r in cells) / len(cells) == pytest.approx((core.ROWS - 1) / 2, abs=1e-9)


def test_dac_report_catches_a_missing_unit():
    placement = core.place_units()
    base = next(cell for cell, group in placement.items() if group == "base")
    placement[base] = None
    with pytest.raises(AssertionError):
        core.array_report(placement)


def test_mirror_pair_single_device_in_the_middle():
    grid = core.N_GRID
    assert grid[len(grid) // 2][len(grid[0]) // 2] == "n"
    assert sum(row.count("k") for row in grid) == 8
    assert all(set(row) == {"d"} for row in (grid[0], grid[-1]))


def test_mirror_fingers_follow_the_netlist():
    pairs = core.P_PAIRS
    assert pairs == pairs[::-1]
    for letter, device in (("A", "xp1"), ("B", "xp2"), ("C", "xp3")):
        drawn = 2 * pairs.count(letter) * core.P_W
        assert drawn == netlist_width("ip/kusnap_refmirror.spice", device)
