"""The trim switch bench's residue shares, run by ngspice on held nodes with known differences."""

import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "blocks" / "trim_switch.sp"

# each case's filter outputs held apart by a known amount, 20 mV being the bench's difference
CIRCUIT = """* held filter outputs in place of the three cases
.subckt switch_case apart=0
va a 0 {{1 + apart}}
vb b 0 1
ra a 0 1k
rb b 0 1k
.ends
xlow switch_case apart={low}
xmatch switch_case apart={match}
xhigh switch_case apart={high}
.control
tran 10n {stop}
{measure}
.endc
.end
"""


def bench_lines():
    lines = DECK.read_text().splitlines()
    first = lines.index("foreach case low match high")
    last = lines.index("end", first)
    return "\n".join(lines[first:last + 1])


def shares(tmp_path, low, match, high, stop="2.5u"):
    deck = tmp_path / "run.sp"
    deck.write_text(CIRCUIT.format(low=low, match=match, high=high, stop=stop, measure=bench_lines()))
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=60)
    found = re.findall(r"^short_residue_pct_(\w+) = ([-+0-9.eE]+)$", done.stdout, re.MULTILINE)
    return {case: float(value) for case, value in found}


def test_each_case_reads_its_own_share(tmp_path):
    # 0.4 mV of 20 mV is 2%
    assert shares(tmp_path, "0.2m", "0.4m", "0.1m") == pytest.approx({"low": 1.0, "match": 2.0, "high": 0.5})


def test_a_share_keeps_its_sign(tmp_path):
    assert shares(tmp_path, "-0.1m", "0.4m", "0.2m") == pytest.approx({"low": -0.5, "match": 2.0, "high": 1.0})


def test_a_run_that_ends_before_the_reading_prints_no_share(tmp_path):
    assert shares(tmp_path, "0.2m", "0.4m", "0.1m", stop="1u") == {}
