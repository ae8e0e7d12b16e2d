"""ngspice back end shared by the command testbenches and the production procedure."""

import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PARENTS = ("ip/kusnap_iref.spice", "ip/kusnap.spice")

_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
_ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                    r"undefined parameter|unable to open|could not find a valid modelname|singular matrix", re.I)


class SimulationError(RuntimeError):
    """ngspice failed, or its output can't be read."""


@dataclass(frozen=True)
class Setup:
    """What signoff hands a command bench, read from its environment."""

    header: Path
    netlist: Path
    folder: Path
    process: str
    vdd: float
    temp: float
    corner: str
    seed: str

    @classmethod
    def from_environment(cls, environ=os.environ):
        missing = [name for name in ("HEADER", "NETLIST", "DIR", "PROCESS", "VDD", "TEMP") if not environ.get(f"SIGNOFF_{name}")]
        if missing:
            raise SimulationError("not run by signoff: " + ", ".join(f"SIGNOFF_{name}" for name in missing) + " unset")
        try:
            vdd, temp = float(environ["SIGNOFF_VDD"]), float(environ["SIGNOFF_TEMP"])
        except ValueError as error:
            raise SimulationError(f"SIGNOFF_VDD or SIGNOFF_TEMP is not a number: {error}") from None
        return cls(Path(environ["SIGNOFF_HEADER"]), Path(environ["SIGNOFF_NETLIST"]), Path(environ["SIGNOFF_DIR"]),
                   environ["SIGNOFF_PROCESS"], vdd, temp, environ.get("SIGNOFF_CORNER", ""), environ.get("SIGNOFF_SEED", ""))


def parse_values(text):
    """The figures that ngspice printed as 'name = number', the last one of each name winning."""
    values = {}
    for line in text.splitlines():
        match = _VALUE.match(line)
        if not match:
            continue
        try:
            number = float(match[2])
        except ValueError:
            continue
        values[match[1].lower()] = number
    return values


def check_log(text, returncode=0):
    """Raise on any line that makes a run's results worthless."""
    bad = [line.strip() for line in text.splitlines() if _ERROR.search(line)]
    if returncode:
        bad.append(f"exit code {returncode}")
    if bad:
        raise SimulationError("; ".join(bad[:3]))


def deck(setup, body, temp=None, vdd=None, parents=PARENTS, title="kusnap command bench"):
    """A whole deck: the corner's header, then its own temperature and supply where given, then the cells."""
    temp = setup.temp if temp is None else temp
    vdd = setup.vdd if vdd is None else vdd
    lines = [f"* {title}", f'.include "{setup.header}"']
    if temp != setup.temp:
        lines.append(f".temp {temp:g}")
    lines += [f".param vdd={vdd:g}", f".param rtemp={temp:g}", f'.include "{setup.netlist}"']
    lines += [f'.include "{ROOT / parent}"' for parent in parents]
    lines += [body.strip(), ".end", ""]
    return "\n".join(lines)


def run(setup, name, body, required=(), temp=None, vdd=None, parents=PARENTS, minutes=20):
    """Simulate one deck in the bench's folder and return its printed figures. Every required name must be a finite number."""
    path = setup.folder / f"{name}.sp"
    path.write_text(deck(setup, body, temp, vdd, parents, title=name))
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=setup.folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past {minutes} minutes") from None
    text = done.stdout + done.stderr
    (setup.folder / f"{name}.log").write_text(text)
    check_log(text, done.returncode)
    values = parse_values(text)
    for wanted in required:
        if wanted.lower() not in values:
            raise SimulationError(f"{name}: ngspice printed no {wanted}; see {setup.folder / (name + '.log')}")
        if not math.isfinite(values[wanted.lower()]):
            raise SimulationError(f"{name}: {wanted} is {values[wanted.lower()]}")
    return values
