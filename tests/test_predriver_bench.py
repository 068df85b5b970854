"""The predriver bench's stage node overshoot, run by ngspice on a stage node with a known peak."""

import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "blocks" / "predriver.sp"

CIRCUIT = """* stage node in place of the output stage
vsdo {node} 0 pwl({points})
.control
tran 1p 2.4n
{measure}
echo "stage_overshoot_mv = $&stage_overshoot_mv"
.endc
.end
"""


def bench_lines():
    lines = [line.strip() for line in DECK.read_text().splitlines()]
    measure = [line for line in lines if line.startswith(("meas tran stage_", "let stage_overshoot_mv"))]
    assert len(measure) == 3, measure
    return "\n".join(measure)


def overshoot(tmp_path, points, node="sdo"):
    deck = tmp_path / "run.sp"
    deck.write_text(CIRCUIT.format(node=node, points=points, measure=bench_lines()))
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=60)
    found = re.findall(r"^stage_overshoot_mv = ([-+0-9.eE]+)$", done.stdout, re.MULTILINE)
    return float(found[0]) if found else None


def test_overshoot_over_the_settled_top(tmp_path):
    # low until 1.5 ns, a peak of 2.77 V at 1.55 ns, settled at 2.5 V from 1.6 ns
    points = "0 1.67 1.5n 1.67 1.55n 2.77 1.6n 2.5 2.4n 2.5"
    assert overshoot(tmp_path, points) == pytest.approx(270.0, abs=0.5)


def test_a_peak_before_the_window_is_not_read(tmp_path):
    points = "0 3.0 0.2n 3.0 0.25n 2.5 1.5n 2.5 1.55n 2.6 1.6n 2.5 2.4n 2.5"
    assert overshoot(tmp_path, points) == pytest.approx(100.0, abs=0.5)


def test_a_node_that_undershoots_reads_no_overshoot(tmp_path):
    points = "0 2.5 1.5n 2.5 1.55n 2.3 1.6n 2.5 2.4n 2.5"
    assert overshoot(tmp_path, points) == pytest.approx(0.0, abs=0.5)


def test_a_missing_stage_node_prints_no_overshoot(tmp_path):
    assert overshoot(tmp_path, "0 2.5 2.4n 2.5", node="pad") is None
