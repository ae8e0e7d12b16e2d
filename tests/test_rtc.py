import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"

# model card of res_xhigh_po at 2 kohm/sq, tnom 25 c
TC1 = -2.47e-3
TC2 = 2.7e-6

DECK = """* kusnap_rtc at {temp} c
.lib {library} tt
.include {iref}
.temp {temp}
.param rtemp={temp}
vr top 0 0.05
xr top 0 0 kusnap_rtc w=0.35 l=583
.control
op
print -i(vr)
.endc
.end
"""


def card(temp):
    return 1 + TC1 * (temp - 25) + TC2 * (temp - 25) ** 2


def resistance(temp, folder):
    path = folder / f"rtc_{temp}.sp"
    path.write_text(DECK.format(temp=temp, library=LIBRARY, iref=ROOT / "ip/kusnap_iref.spice"))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=300)
    text = done.stdout + done.stderr
    assert done.returncode == 0, text[-2000:]
    assert not re.search(r"^\s*error", text, re.I | re.M), text[-2000:]
    match = re.search(r"^-i\(vr\)\s*=\s*(\S+)", text, re.M)
    assert match, text[-2000:]
    return 0.05 / float(match[1])


@pytest.fixture(scope="module")
def resistances(tmp_path_factory):
    if not LIBRARY.exists():
        pytest.fail(f"{LIBRARY} is missing")
    folder = tmp_path_factory.mktemp("rtc")
    return {temp: resistance(temp, folder) for temp in (0, 27, 70)}


def test_nominal_value(resistances):
    assert resistances[27] == pytest.approx(4.3e6, rel=0.05)


@pytest.mark.parametrize("temp", [0, 70])
def test_ratio_follows_the_card(resistances, temp):
    assert resistances[temp] / resistances[27] == pytest.approx(card(temp) / card(27), rel=0.005)
