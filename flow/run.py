#!/usr/bin/env python3
"""Runs tx_logic through the kit's OpenROAD flow to a routed design and prints its slack and route figures."""

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "flow"
DESIGN = BUILD / "design"
WORK = BUILD / "work"
TIMING = BUILD / "timing"
PLATFORM = "ihp-sg13g2"
STAGE = Path("ihp-sg13g2") / "tx_logic" / "base"

# Each corner's R and C are the kit's extraction rules scaled by this factor.
CORNERS = {"slow": 1.1, "fast": 0.9}
DERATE_PCT = 5.0
FLOW_FILES = ("config.mk", "tx_logic.sdc", "make_tracks.tcl", "fastroute.tcl", "post_cts.tcl")
DERATE_LINE = re.compile(r"^set_timing_derate\s+(-early|-late)\s+([0-9.]+)\s*$")


class FlowError(Exception):
    pass


def stage_design():
    if BUILD.exists():
        shutil.rmtree(BUILD)
    (DESIGN / "rtl").mkdir(parents=True)
    TIMING.mkdir()
    for name in FLOW_FILES:
        shutil.copy2(ROOT / "flow" / name, DESIGN / name)
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise FlowError("no RTL under rtl/")
    for source in sources:
        shutil.copy2(source, DESIGN / "rtl" / source.name)


def flow_env(cores):
    # A make above us (make test) passes its jobs and output-sync flags down, and the flow's own
    # Makefile then stops at its floorplan with "No rule to make target". The flow runs on a clean slate.
    env = {name: value for name, value in os.environ.items()
           if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    env.update({"TMPDIR": "/tmp", "WORK_HOME": str(WORK), "NUM_CORES": str(cores)})
    return env


def run_logged(command, log, env, cwd):
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"{command[0]} exited {result.returncode}, see {log}:\n" + "\n".join(tail))


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise FlowError("FLOW_HOME is not set")
    return Path(home)


def run_flow(home, env):
    makefile = home / "Makefile"
    if not makefile.is_file():
        raise FlowError(f"no {makefile}")
    run_logged(["make", "-f", str(makefile), f"DESIGN_CONFIG={DESIGN / 'config.mk'}"],
               BUILD / "flow.log", env, BUILD)


def parse_figures(text):
    """The 'figure NAME VALUE' lines of a timing session, as floats."""
    figures = {}
    for line in text.splitlines():
        if line.startswith("figure "):
            parts = line.split()
            if len(parts) != 3:
                raise FlowError(f"garbled figure line: {line!r}")
            try:
                figures[parts[1]] = float(parts[2])
            except ValueError:
                raise FlowError(f"garbled figure line: {line!r}") from None
    return figures


def sdc_derate_pct(text):
    """The smaller of the early and late derates that an SDC sets, in percent."""
    found = {}
    for line in text.splitlines():
        match = DERATE_LINE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    if set(found) != {"-early", "-late"}:
        raise FlowError("the SDC sets no plain early and late derate")
    return min(100.0 * (1.0 - found["-early"]), 100.0 * (found["-late"] - 1.0))


def metric(metrics_text, key):
    metrics = json.loads(metrics_text)
    if key not in metrics:
        raise FlowError(f"the flow's metrics hold no {key}")
    return metrics[key]


def route_violations(metrics_text):
    """Violations left by detailed routing, from the flow's metrics of that step."""
    return int(metric(metrics_text, "detailedroute__route__drc_errors"))


def read_corner(corner, home, env):
    # The flow's own OpenROAD, which its Makefile runs too
    openroad = home.parent / "tools" / "install" / "OpenROAD" / "bin" / "openroad"
    if not os.access(openroad, os.X_OK):
        raise FlowError(f"no {openroad}")
    platform = home / "platforms" / PLATFORM
    libraries = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
    corner_env = dict(env)
    corner_env.update({
        "LOGIC_RESULTS": str(WORK / "results" / STAGE),
        "LOGIC_LIB": str(platform / "lib" / libraries[corner]),
        "LOGIC_SDC": str(DESIGN / "tx_logic.sdc"),
        "LOGIC_SPEF": str(TIMING / f"6_final_{corner}.spef"),
        "LOGIC_SESSION_SDC": str(TIMING / f"{corner}.sdc"),
        "LOGIC_RC_SCALE": str(CORNERS[corner]),
        "RCX_RULES": str(platform / "rcx_patterns.rules"),
    })
    log = TIMING / f"{corner}.log"
    run_logged([str(openroad), "-no_init", "-exit", "-threads", "1", str(ROOT / "flow" / "read_timing.tcl")],
               log, corner_env, TIMING)
    figures = parse_figures(log.read_text(errors="replace"))
    needed = ("setup_slack_ns", "hold_slack_ns", "derate_late_pct", "derate_early_pct")
    missing = [name for name in needed if name not in figures]
    if missing:
        raise FlowError(f"{log} gives no {', '.join(missing)}")
    figures["session_derate_pct"] = sdc_derate_pct((TIMING / f"{corner}.sdc").read_text())
    return figures


def main():
    cores = int(os.environ.get("NUM_CORES", "2"))
    start = time.monotonic()
    home = flow_home()
    stage_design()
    env = flow_env(cores)
    run_flow(home, env)
    results = WORK / "results" / STAGE

    flow_derate = sdc_derate_pct((results / "6_final.sdc").read_text())
    violations = route_violations((WORK / "logs" / STAGE / "5_2_route.json").read_text())
    final = (WORK / "logs" / STAGE / "6_report.json").read_text()
    cells = int(metric(final, "finish__design__instance__count__stdcell"))
    die = float(metric(final, "finish__design__die__area"))

    timing = {corner: read_corner(corner, home, env) for corner in CORNERS}
    derate = min(flow_derate, *(timing[c]["session_derate_pct"] for c in CORNERS))
    for corner in CORNERS:
        # The arrival ratio shows that the derate binds in the timing, not only in the constraints.
        for side in ("late", "early"):
            if timing[corner][f"derate_{side}_pct"] < DERATE_PCT - 0.05:
                raise FlowError(f"the {side} derate at {corner} moves an arrival by only "
                                f"{timing[corner][f'derate_{side}_pct']:.3f}%")

    print(f"setup_slack_slow_ns = {timing['slow']['setup_slack_ns']:.4f}")
    print(f"hold_slack_slow_ns = {timing['slow']['hold_slack_ns']:.4f}")
    print(f"setup_slack_fast_ns = {timing['fast']['setup_slack_ns']:.4f}")
    print(f"hold_slack_fast_ns = {timing['fast']['hold_slack_ns']:.4f}")
    print(f"derate_pct = {derate:.2f}")
    print(f"route_violations = {violations}")
    print(f"cells = {cells}")
    print(f"die_area_um2 = {die:.0f}")
    print(f"run_minutes = {(time.monotonic() - start) / 60:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlowError, OSError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
