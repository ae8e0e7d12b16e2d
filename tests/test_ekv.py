import pytest

from bench.ekv import device_sizes
from prodtest.spice import SimulationError

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def test_sizes_come_from_the_netlist():
    sizes = device_sizes(CASES / "schmitt_sizes.spice")
    assert sizes["xm1"] == ("sky130_fd_pr__pfet_01v8_lvt", 0.42, 0.5)
    assert sizes["xm2"] == ("sky130_fd_pr__nfet_01v8_lvt", 8.0, 0.5)
    assert sizes["xm6"][1:] == (1.0, 0.5)


def test_a_missing_device_fails(tmp_path):
    text = (CASES / "schmitt_sizes.spice").read_text().replace("xm5 ", "xm9 ")
    path = tmp_path / "schmitt.spice"
    path.write_text(text)
    with pytest.raises(SimulationError, match="xm5"):
        device_sizes(path)


def test_a_device_without_length_fails(tmp_path):
    text = (CASES / "schmitt_sizes.spice").read_text().replace("w=1 l=0.5", "w=1")
    path = tmp_path / "schmitt.spice"
    path.write_text(text)
    with pytest.raises(SimulationError, match="no w and l"):
        device_sizes(path)
