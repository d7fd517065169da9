#!/usr/bin/env python3

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPTS = ROOT / "scripts" / "flow"
BUILD = ROOT / "build" / "flow"
RESULTS = BUILD / "results" / "sky130hd" / "sequencer" / "base"
LOGS = BUILD / "logs" / "sky130hd" / "sequencer" / "base"

# Corner and clock period (ns): 50 MHz at 1.40 V, 100 MHz at 1.95 V.
CORNERS = [
    ("ss_n40C_1v40", 20.0),
    ("ss_100C_1v40", 20.0),
    ("ff_n40C_1v95", 10.0),
    ("ff_100C_1v95", 10.0),
]

FLOW_MINUTES = 20
STA_MINUTES = 5


class FlowError(Exception):
    pass


def run(command, log, env, minutes, cwd=BUILD):
    with open(log, "w") as out:
        try:
            result = subprocess.run(command, cwd=cwd, env=env, stdout=out,
                                    stderr=subprocess.STDOUT, timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{command[0]} timed out after {minutes} minutes, see {log}")
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowError(f"{' '.join(map(str, command[:2]))} exited with {result.returncode}, see {log}")
    return log.read_text(errors="replace")


def openroad(script, log, env):
    return run(["openroad", "-exit", "-no_init", "-no_splash", str(script)], log, env, STA_MINUTES)


def read_cells(text):
    cells = dict(re.findall(r"^preserved_cell (\S+) (\S+)$", text, re.M))
    nets = {name: int(count) for name, count in re.findall(r"^preserved_net (\S+) (\d+)$", text, re.M)}
    if not cells or not nets:
        raise FlowError("no preserved cells or nets were listed")
    return cells, nets


def read_number(pattern, text, what):
    match = re.search(pattern, text, re.M)
    if not match:
        raise FlowError(f"{what} not found")
    value = float(match.group(1))
    if abs(value) > 1e6:
        raise FlowError(f"{what} is {value}: nothing was timed")
    return value


def route_violations():
    metrics_file = LOGS / "5_2_route.json"
    if not metrics_file.is_file():
        raise FlowError(f"{metrics_file} is missing")
    metrics = json.loads(metrics_file.read_text())
    counts = {}
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        if key not in metrics:
            raise FlowError(f"{key} is missing from {metrics_file}")
        counts[key] = int(metrics[key])
    return counts


def main():
    env = dict(os.environ)
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not env.get(name):
            raise FlowError(f"${name} is not set")
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")

    # Yosys's abc hangs with a long TMPDIR where TERM is unset, as in CI.
    env["TMPDIR"] = "/tmp"
    env["NUM_CORES"] = "2"
    env.pop("SEQUENCER_PERIOD_NS", None)

    # FLOW
    shutil.rmtree(BUILD, ignore_errors=True)
    BUILD.mkdir(parents=True)
    run(["make", "-f", f"{env['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={SCRIPTS / 'config.mk'}",
         "NUM_CORES=2", "finish"], BUILD / "flow.log", env, FLOW_MINUTES)
    for name in ("1_synth.odb", "6_final.odb", "6_final.spef"):
        if not (RESULTS / name).is_file():
            raise FlowError(f"{RESULTS / name} is missing")

    counts = route_violations()

    # PRESERVED CELLS
    env["SEQUENCER_ODB"] = str(RESULTS / "1_synth.odb")
    synth_cells, synth_nets = read_cells(openroad(SCRIPTS / "synth_cells.tcl", BUILD / "synth_cells.log", env))

    # SLACK AT EACH CORNER
    env["SEQUENCER_ODB"] = str(RESULTS / "6_final.odb")
    env["SEQUENCER_SPEF"] = str(RESULTS / "6_final.spef")
    env["SEQUENCER_SDC"] = str(SCRIPTS / "sequencer.sdc")
    library = Path(env["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    slack = {}
    changed = []
    for corner, period in CORNERS:
        env["SEQUENCER_LIB"] = str(library / f"sky130_fd_sc_hd__{corner}.lib")
        env["SEQUENCER_PERIOD_NS"] = str(period)
        env["SEQUENCER_REPORT"] = str(BUILD / f"timing_{corner}.rpt")
        text = openroad(SCRIPTS / "slack.tcl", BUILD / f"slack_{corner}.log", env)
        if read_number(r"^checked_endpoints (\d+)$", text, f"endpoint count at {corner}") == 0:
            raise FlowError(f"no endpoint was timed at {corner}")
        slack[corner] = (read_number(r"^setup_slack_ns (\S+)$", text, f"setup slack at {corner}"),
                         read_number(r"^hold_slack_ns (\S+)$", text, f"hold slack at {corner}"))
        cells, nets = read_cells(text)
        if corner == CORNERS[0][0]:
            changed += [f"cell {name}: {master} after synthesis, {cells.get(name, 'missing')} routed"
                        for name, master in synth_cells.items() if cells.get(name) != master]
            changed += [f"net {name}: {count} pins after synthesis, {nets.get(name, 'missing')} routed"
                        for name, count in synth_nets.items() if nets.get(name) != count]

    # FIGURES
    # signoff reads each figure under the bench's name (route_violations is flow.route_violations).
    print(f"drc_errors = {counts['detailedroute__route__drc_errors']}")
    print(f"antenna_nets = {counts['detailedroute__antenna__violating__nets']}")
    for corner, period in CORNERS:
        setup, hold = slack[corner]
        print(f"setup_slack_ns_{corner} = {setup:.3f}")
        print(f"hold_slack_ns_{corner} = {hold:.3f}")
    print(f"timing reports: {BUILD}/timing_*.rpt")
    print(f"route_violations = {sum(counts.values())}")
    print(f"setup_slack_ns = {min(setup for setup, hold in slack.values()):.3f}")
    print(f"hold_slack_ns = {min(hold for setup, hold in slack.values()):.3f}")

    if changed:
        raise FlowError("the flow changed preserved cells or nets:\n  " + "\n  ".join(changed))


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
