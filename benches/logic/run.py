#!/usr/bin/env python3
"""Logic bench: the cocotb cases around the loop plant, and the Icarus reset test."""

import json
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

BENCH = Path(__file__).resolve().parent
ROOT = BENCH.parents[1]
sys.path[:0] = [str(ROOT), str(BENCH)]

CASES = ["lock75", "lock50", "lock_corners", "ffe_off", "open_load", "low_load", "open_then_good", "cable_removed", "beyond_reach",
         "stuck_comparator", "reset_mid_training", "mode_change", "mission_slow50_ones25", "mission_slow50_ones50",
         "limit_cycle", "sparse_data", "registers", "prbs_gearbox", "replica_codes"]

# seconds of each case in one simulator at typ, for splitting the cases between two
WEIGHTS = {"stuck_comparator": 52, "mission_slow50_ones50": 27, "mission_slow50_ones25": 27, "low_load": 26,
           "prbs_gearbox": 23, "beyond_reach": 32, "cable_removed": 12, "limit_cycle": 20, "sparse_data": 19, "lock_corners": 17,
           "open_load": 13, "mode_change": 12, "replica_codes": 10, "open_then_good": 8, "registers": 7, "lock50": 7,
           "reset_mid_training": 6, "ffe_off": 6, "lock75": 6}

# figures of single cases printed beside the totals
FIGURES = {"settling75_us": ("lock75", "settling_us"), "settling50_us": ("lock50", "settling_us"),
           "mission25_zout_error_pct": ("mission_slow50_ones25", "zout_error_pct"),
           "mission50_zout_error_pct": ("mission_slow50_ones50", "zout_error_pct")}


def reset_test(folder, rtl=ROOT / "rtl"):
    """Unknown output bits of tx_logic after reset, from the Icarus reset bench."""
    binary = folder / "reset_tb.vvp"
    sources = sorted(str(path) for path in Path(rtl).glob("*.sv")) + [str(BENCH / "reset_tb.sv")]
    subprocess.run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(binary)] + sources, check=True)
    output = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True).stdout
    found = re.findall(r"^reset_unknowns = (\d+)$", output, re.MULTILINE)
    if len(found) != 1:
        raise RuntimeError("the reset bench printed no reset_unknowns:\n" + output)
    return int(found[0])


def groups_of(cases, count=2):
    """Cases split into groups of about equal run time, the longest cases dealt out first."""
    groups = [[] for _ in range(count)]
    for case in sorted(cases, key=lambda name: -WEIGHTS.get(name, 1)):
        min(groups, key=lambda group: sum(WEIGHTS.get(name, 1) for name in group)).append(case)
    return [group for group in groups if group]


def cocotb_cases(folder, cases):
    """Run the cases in two simulators at once and return {case: passed} and the cases' own figures."""
    groups = groups_of(cases)
    with ThreadPoolExecutor(max_workers=len(groups)) as pool:
        found = list(pool.map(lambda item: cocotb_group(folder / f"group{item[0]}", item[1]), enumerate(groups)))
    passed, figures = {}, {}
    for group_passed, group_figures in found:
        passed.update(group_passed)
        figures.update(group_figures)
    return passed, figures


def cocotb_group(folder, cases):
    """Run the cases in one simulator and return {case: passed} from cocotb's results, and the cases' own figures."""
    from txlane.model.loop import build

    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "results.xml"
    figures_file = folder / "figures.jsonl"
    for stale in (results, figures_file):
        stale.unlink(missing_ok=True)
    runner = build(folder / "sim")
    runner.test(test_module="bench", hdl_toplevel="logic_top", build_dir=folder / "sim", test_dir=folder,
                testcase=cases, seed=1, results_xml=str(results), log_file=folder / "cocotb.log",
                extra_env={"LOGIC_RESULTS": str(figures_file)})
    if not results.exists():
        raise RuntimeError("cocotb wrote no results")

    passed = {}
    for testcase in ElementTree.parse(results).iter("testcase"):
        name = testcase.get("name")
        if testcase.find("skipped") is not None:
            continue
        passed[name] = testcase.find("failure") is None and testcase.find("error") is None
    figures = {}
    if figures_file.exists():
        for line in figures_file.read_text().splitlines():
            record = json.loads(line)
            figures[record["case"]] = record["figures"]
    return passed, figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "bench")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    cases = sys.argv[1:] or CASES
    unknown = [case for case in cases if case not in CASES]
    if unknown:
        print(f"logic bench: no case named {', '.join(unknown)}", file=sys.stderr)
        return 2

    try:
        passed, figures = cocotb_cases(folder, cases)
        unknowns = reset_test(folder)
    except (RuntimeError, subprocess.CalledProcessError, OSError, ElementTree.ParseError) as error:
        print(f"logic bench cannot run: {error}", file=sys.stderr)
        return 2

    missing = [case for case in cases if case not in passed]
    if missing:
        print(f"logic bench: no result for {', '.join(missing)}", file=sys.stderr)
        return 2

    for case in cases:
        print(f"# {case}: {'pass' if passed[case] else 'FAIL'}")
    print(f"cases = {len(passed)}")
    print(f"failures = {sum(not ok for ok in passed.values())}")
    print(f"reset_unknowns = {unknowns}")
    for name, (case, key) in FIGURES.items():
        if key in figures.get(case, {}):
            print(f"{name} = {figures[case][key]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
