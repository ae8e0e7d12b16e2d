import pytest

from prodtest.spice import Setup, SimulationError, check_log, parse_values, run

LOG = """
Circuit: * trim_code25
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
period              =  3.125000e-05 targ=  8.112500e-05 trig=  4.987500e-05
freq = 3.2e4
note = not-a-number
"""


def test_parse_values_reads_names_and_numbers():
    values = parse_values(LOG)
    assert values["period"] == pytest.approx(3.125e-05)
    assert values["freq"] == pytest.approx(32000.0)
    assert "note" not in values


def test_last_value_of_a_name_wins():
    assert parse_values("a = 1\na = 2\n")["a"] == 2.0


@pytest.mark.parametrize("line", ["Error: no such vector v(vc)", "doAnalyses: TRAN:  Timestep too small",
                                  "ERROR: fatal error in ngspice, exit(1)", "Undefined parameter [rtemp]"])
def test_error_lines_fail(line):
    with pytest.raises(SimulationError):
        check_log(f"ok = 1\n{line}\n")


def test_exit_code_fails():
    with pytest.raises(SimulationError, match="exit code 1"):
        check_log("ok = 1\n", 1)


@pytest.fixture
def setup(tmp_path):
    (tmp_path / "header.spice").write_text("* no models\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    return Setup(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, "tt", 0.6, 27.0, "tt", "")


def test_run_returns_figures(setup):
    body = "v1 a 0 {vdd}\nr1 a 0 1k\n.control\nop\nlet amps = -i(v1)\nprint amps\n.endc"
    values = run(setup, "divider", body, required=["amps"], parents=())
    assert values["amps"] == pytest.approx(0.6e-3, rel=1e-6)


def test_run_own_supply_and_temperature(setup):
    body = "v1 a 0 {vdd}\nr1 a 0 1k\n.control\nop\nlet amps = -i(v1)\nprint amps\necho kelvin = $temp\n.endc"
    values = run(setup, "divider", body, required=["amps"], temp=70, vdd=0.57, parents=())
    assert values["amps"] == pytest.approx(0.57e-3, rel=1e-6)


def test_run_fails_on_a_missing_figure(setup):
    body = "v1 a 0 {vdd}\nr1 a 0 1k\n.control\nop\n.endc"
    with pytest.raises(SimulationError, match="printed no amps"):
        run(setup, "divider", body, required=["amps"], parents=())


def test_run_fails_on_a_broken_deck(setup):
    with pytest.raises(SimulationError):
        run(setup, "broken", "v1 a 0 {nothing}\nr1 a 0 1k\n.control\nop\n.endc", parents=())


def test_setup_needs_signoff_environment():
    with pytest.raises(SimulationError, match="SIGNOFF_HEADER"):
        Setup.from_environment({})
    with pytest.raises(SimulationError, match="not a number"):
        Setup.from_environment({"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": "d",
                                "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "0.6V", "SIGNOFF_TEMP": "27"})
