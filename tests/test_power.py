import pytest

from bench.power import BLOCKS, TOP, SplitError, check_sum, figures, split_top

SMALL = """* small top
.subckt leaf vdd vss a b
r1 vdd a 1k
.ends leaf
.subckt top VDD vss in out
* one block
xone VDD vss in
+ out leaf w=2 $ continued card
.ends top
"""

SMALL_BLOCKS = {"leaf": "one"}
TWO_BLOCKS = {"first": "one", "second": "two"}

TWO = """.subckt top vdd vss in out
xa vdd vss in mid first
xb vdd vss mid out second
cw mid vss 1f
.ends top
"""


def test_known_split():
    split = split_top(TWO, "top", TWO_BLOCKS)
    assert split.name == "top_split"
    assert split.ports == ("vdd_one", "vdd_two", "vss", "in", "out")
    assert split.supplies == {"one": "vdd_one", "two": "vdd_two"}
    assert split.text.splitlines() == [".subckt top_split vdd_one vdd_two vss in out",
                                       "xa vdd_one vss in mid first",
                                       "xb vdd_two vss mid out second",
                                       "cw mid vss 1f",
                                       ".ends top_split"]


def test_continued_card_in_upper_case():
    split = split_top(SMALL, "top", SMALL_BLOCKS)
    assert split.text.splitlines()[1] == "xone vdd_one vss in out leaf w=2"
    assert split.ports == ("vdd_one", "vss", "in", "out")


def test_second_instance_of_a_block_fails():
    text = SMALL.replace(".ends top", "xagain vdd vss out in leaf\n.ends top")
    with pytest.raises(SplitError, match="second leaf"):
        split_top(text, "top", SMALL_BLOCKS)


def test_missing_instance_fails():
    text = TWO.replace("xb vdd vss mid out second\n", "")
    with pytest.raises(SplitError, match="no instance of second"):
        split_top(text, "top", TWO_BLOCKS)


@pytest.mark.parametrize("line", ["xb second", "%% vdd vss", "xb", "= vdd vss mid", "xb vdd vss mid out w=1"])
def test_garbled_line_fails(line):
    text = TWO.replace("xb vdd vss mid out second", line)
    with pytest.raises(SplitError):
        split_top(text, "top", TWO_BLOCKS)


def test_other_element_on_the_supply_fails():
    text = TWO.replace("cw mid vss 1f", "cw vdd vss 1f")
    with pytest.raises(SplitError, match="cw is on vdd but is not a block"):
        split_top(text, "top", TWO_BLOCKS)


def test_block_off_the_supply_fails():
    text = TWO.replace("xa vdd vss in mid first", "xa vx vss in mid first")
    with pytest.raises(SplitError, match="xa is not on vdd"):
        split_top(text, "top", TWO_BLOCKS)


@pytest.mark.parametrize("text, message", [(TWO.replace(".ends top\n", ""), "no .ends"),
                                           (TWO.replace("top", "other"), "no subcircuit top"),
                                           (TWO.replace("vdd vss in out", "vcc vss in out", 1), "no port vdd"),
                                           ("+ xa vdd vss\n" + TWO, "continuation")])
def test_unreadable_top_fails(text, message):
    with pytest.raises(SplitError, match=message):
        split_top(text, "top", TWO_BLOCKS)


def test_product_top_splits_into_its_five_blocks():
    split = split_top(TOP.read_text())
    assert split.ports[:5] == tuple(f"vdd_{block}" for block in BLOCKS.values())
    assert split.ports[5:] == ("vss", "en", "trim0", "trim1", "trim2", "trim3", "trim4", "trim5", "clk")
    assert sum(line.startswith("x") for line in split.text.splitlines()) == 5


def test_sum_error_known_answer():
    assert check_sum({"a": 60.0, "b": 40.5}, 100.0) == pytest.approx(0.005)
    assert check_sum({"a": 60.0, "b": 39.5}, 100.0) == pytest.approx(-0.005)


@pytest.mark.parametrize("parts", [{"a": 60.0, "b": 41.5}, {"a": 60.0, "b": 38.5}, {"a": 120.0, "b": 80.0},
                                   {"a": 60.0, "b": -40.0}])
def test_sum_off_by_more_than_one_percent_fails(parts):
    with pytest.raises(SplitError, match="add up"):
        check_sum(parts, 100.0)


@pytest.mark.parametrize("parts, total", [({}, 100.0), ({"a": float("nan")}, 100.0), ({"a": 1.0}, 0.0),
                                          ({"a": 1.0}, float("inf"))])
def test_unusable_currents_fail(parts, total):
    with pytest.raises(SplitError):
        check_sum(parts, total)


def measures(**changes):
    values = {"supply": -100e-9, "supply_volts": 0.6, "q_one": -70e-9, "q_two": -30.2e-9, "vc_top": 0.41,
              "vc_bottom": 0.18, "clk_rise": 26e-9, "clk_fall": 9e-9, "idle": -2.5e-9}
    values.update(changes)
    return values


def test_figures_known_answer():
    split = split_top(TWO, "top", TWO_BLOCKS)
    printed = dict(line.split(" = ") for line in figures(split, measures()))
    assert float(printed["p_nw"]) == pytest.approx(60.0)
    assert float(printed["i_total_na"]) == pytest.approx(100.0)
    assert float(printed["i_one_na"]) == pytest.approx(70.0)
    assert float(printed["i_two_na"]) == pytest.approx(30.2)
    assert float(printed["block_sum_err_pct"]) == pytest.approx(0.2)
    assert float(printed["clk_rise_ns"]) == pytest.approx(26.0)
    assert float(printed["clk_fall_ns"]) == pytest.approx(9.0)
    assert float(printed["vc_top_mv"]) == pytest.approx(410.0)
    assert float(printed["vc_bottom_mv"]) == pytest.approx(180.0)
    assert float(printed["i_disabled_na"]) == pytest.approx(2.5)


def test_figures_fail_when_the_blocks_miss_the_total():
    split = split_top(TWO, "top", TWO_BLOCKS)
    with pytest.raises(SplitError):
        figures(split, measures(q_two=-35e-9))
