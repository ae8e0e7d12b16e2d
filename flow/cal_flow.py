#!/usr/bin/env python3
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "kusnap_cal"
PLATFORM = "sky130hd"
CORES = "2"


class FlowError(Exception):
    pass


def tail(path, lines=30):
    try:
        return "\n".join(path.read_text(errors="replace").splitlines()[-lines:])
    except OSError:
        return "(no log)"


def run(command, log, env, cwd):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    if result.returncode != 0:
        raise FlowError(f"{' '.join(map(str, command[:3]))} ... exited {result.returncode}; "
                        f"last lines of {log}:\n{tail(log)}")


def read_json(path):
    if not path.is_file():
        raise FlowError(f"report missing: {path}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} can't be read: {error}")


def number(data, key, source):
    value = data.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{key} missing or not a number in {source}: {value!r}")
    return value


def main():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    flow_home = Path(os.environ["FLOW_HOME"])
    pdk_root = Path(os.environ["PDK_ROOT"])

    if os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "cal_flow"
    else:
        work = ROOT / "build" / "cal_flow"

    # the stages do not depend on config.mk, so every run starts clean
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    env = dict(os.environ, KUSNAP_ROOT=str(ROOT), NUM_CORES=CORES)
    started = time.monotonic()

    make = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
            f"WORK_HOME={work}", f"NUM_CORES={CORES}", f"KUSNAP_ROOT={ROOT}", "finish"]
    run(make, work / "flow.log", env, flow_home)

    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"

    route = read_json(logs / "5_2_route.json")
    violations = number(route, "detailedroute__route__drc_errors", logs / "5_2_route.json")

    final = read_json(logs / "6_report.json")
    cells = number(final, "finish__design__instance__count__stdcell", logs / "6_report.json")
    area = number(final, "finish__design__instance__area__stdcell", logs / "6_report.json")

    netlist = results / "6_final.v"
    spef = results / "6_final.spef"
    for path in (netlist, spef):
        if not path.is_file():
            raise FlowError(f"final view missing: {path}")

    # each corner alone, as sign-off times it
    liberty = pdk_root / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
    corners = {"slow": liberty / "sky130_fd_sc_hd__ss_100C_1v60.lib",
               "fast": liberty / "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
    slacks = {}
    slacks_partial = {}
    for corner, lib in corners.items():
        if not lib.is_file():
            raise FlowError(f"Liberty missing: {lib}")
        sta_env = dict(env, CAL_LIBERTY=str(lib), CAL_NETLIST=str(netlist), CAL_SPEF=str(spef),
                       CAL_SDC=str(ROOT / "flow" / "constraint.sdc"))
        log = work / f"sta_{corner}.log"
        run(["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "flow" / "cal_sta.tcl")], log, sta_env, ROOT)
        text = log.read_text(errors="replace")
        if not re.search(r"^unannotated_loaded_drivers = 0$", text, re.MULTILINE):
            raise FlowError(f"loaded nets without parasitics, or no annotation check, in {log}")
        partial = re.findall(r"^partially_annotated_pins = (\d+)$", text, re.MULTILINE)
        if len(partial) != 1:
            raise FlowError(f"no count of partially annotated nets in {log}")
        slacks_partial[corner] = int(partial[0])
        for check in ("setup", "hold"):
            found = re.findall(rf"^{check}_ns = (\S+)$", text, re.MULTILINE)
            if len(found) != 1:
                raise FlowError(f"no {check} slack in {log}")
            try:
                value = float(found[0])
            except ValueError:
                raise FlowError(f"{check} slack in {log} is not a number: {found[0]}")
            if not math.isfinite(value) or abs(value) > 1e6:
                raise FlowError(f"{check} slack in {log} is {found[0]}: no constrained path")
            slacks[f"slack_{corner}_{check}_ns"] = value

    print(f"route_violations = {int(violations)}")
    for name, value in slacks.items():
        print(f"{name} = {value:.4f}")
    print(f"slack_ns = {min(slacks.values()):.4f}")
    print(f"partially_annotated_pins = {max(slacks_partial.values())}")
    print(f"cell_count = {int(cells)}")
    print(f"cell_area_um2 = {area:.1f}")
    print(f"wall_time_s = {time.monotonic() - started:.0f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"cal_flow: error: {error}", file=sys.stderr)
        sys.exit(1)
