"""The zcode_dac bench's mean tail shift under toggling, run by ngspice on a pulse train with a known mean."""

import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "blocks" / "zcode_dac.sp"

# A 10 mA pair current that drops to zero for the bench's FFE peaks (25 ps edges, 75 ps low, every
# 400 ps from 2200 ns), so a quarter of each period is lost and the time mean falls by exactly 25%.
CIRCUIT = """* pulse train in place of the pair
.subckt pairs m75 t75
ipair 0 m75 pulse({high} {low} 2200n 25p 25p 75p 400p)
vmeas75 m75 t75 0
.ends
xpairs_l m75 t75_l pairs
rload t75_l 0 10
.control
tran 0.5n {stop} 0 0.5n
let t_end = time[length(time) - 1]
{guard}
  echo "Error: transient stopped at $&t_end s"
else
{measure}
echo "tail75_mean_shift_pct = $&tail75_mean_shift_pct"
end
.endc
.end
"""


def bench_lines():
    lines = [line.strip() for line in DECK.read_text().splitlines()]
    guard = [line for line in lines if line.startswith("if t_end lt")]
    measure = [line for line in lines if line.startswith("meas tran tail_") or line.startswith("let tail75_mean_shift_pct")]
    assert len(guard) == 1 and len(measure) == 3, (guard, measure)
    return guard[0], "\n".join(measure)


def shift(tmp_path, high="10m", low="0", stop="2210n"):
    deck = tmp_path / "run.sp"
    guard, measure = bench_lines()
    deck.write_text(CIRCUIT.format(high=high, low=low, stop=stop, guard=guard, measure=measure))
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=60)
    found = re.findall(r"^tail75_mean_shift_pct = ([-+0-9.eE]+)$", done.stdout, re.MULTILINE)
    return float(found[0]) if found else None


def test_shift_is_the_time_mean_of_the_toggling(tmp_path):
    # The steps crowd at the 50 edges, and a plain mean of the samples reads -44.9% here.
    assert shift(tmp_path) == pytest.approx(-25.0, abs=0.2)


def test_shift_has_the_sign_of_the_change(tmp_path):
    assert shift(tmp_path, high="10m", low="20m") == pytest.approx(25.0, abs=0.2)


def test_a_transient_that_ends_early_prints_no_shift(tmp_path):
    assert shift(tmp_path, stop="2205n") is None
