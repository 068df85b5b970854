"""The RTL through Yosys and Icarus, the reset test, the bench's runner and the training entry."""

import importlib.util
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted((ROOT / "rtl").glob("*.sv"))
RUNNER = ROOT / "benches" / "logic" / "run.py"
FAULT = ROOT / "tests" / "faults" / "rail_votes_kept.patch"


def load_runner():
    spec = importlib.util.spec_from_file_location("logic_run", RUNNER)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def load_bench():
    sys.path.insert(0, str(RUNNER.parent))
    spec = importlib.util.spec_from_file_location("logic_bench", RUNNER.parent / "bench.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_bench_replica_rule_holds_n_at_the_mode_floor_and_agrees_with_the_deck():
    from txlane import deck

    expected = load_bench().replica_expected
    # 8 * 86 * (56/64 + 87/128) = 1070.1 at n = 64 and below, 8 * 86 * (56/65 + 87/128) = 1060.4
    assert [expected(86, n, 87, False) for n in (0, 1, 63, 64, 65)] == [1070, 1070, 1070, 1070, 1060]
    assert expected(127, 0, 127, False) == 1897 and expected(0, 0, 87, False) == 0
    # 8 * 127 * (56/96 + 59/128) = 1061.0 at n = 96 and below, 1054.9 at 97
    assert [expected(127, n, 59, True) for n in (0, 64, 95, 96, 97)] == [1061, 1061, 1061, 1061, 1055]
    for code, n, beta in ((86, 108, 87), (127, 165, 59), (3, 84, 56), (31, 200, 5), (63, 17, 100), (98, 90, 59)):
        for cable50, cable in ((False, 75), (True, 50)):
            assert expected(code, n, beta, cable50) == deck.replica_code(code, n, beta, cable)


def test_yosys_reads_and_synthesises_cleanly(tmp_path):
    script = f"read_slang {' '.join(map(str, RTL))}; hierarchy -check -top tx_logic; synth -top tx_logic; check -assert"
    result = subprocess.run(["yosys", "-p", script], capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr
    # ABC notes that every netlist it is handed is combinational, which is how Yosys calls it
    warnings = [line for line in result.stdout.splitlines()
                if re.search(r"warning", line, re.IGNORECASE) and "network is combinational" not in line
                and "0 warnings" not in line]
    assert not warnings
    assert "undef bits" not in result.stdout


def test_reset_leaves_no_unknown_output(tmp_path):
    assert load_runner().reset_test(tmp_path) == 0


def test_reset_test_sees_an_unreset_register(tmp_path):
    copy = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", copy)
    gearbox = copy / "gearbox.sv"
    text = gearbox.read_text()
    assert "            d         <= '0;\n" in text
    gearbox.write_text(text.replace("            d         <= '0;\n", "", 1))
    assert load_runner().reset_test(tmp_path, rtl=copy) == 32


def test_trim_sar_finds_the_highest_code_that_keeps_q_high(tmp_path):
    binary = tmp_path / "trim_sar_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "rtl" / "trim_sar.sv"),
                    str(ROOT / "tests" / "cases" / "trim_sar_tb.sv")], check=True)
    output = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True).stdout
    assert re.search(r"^searches = 86$", output, re.MULTILINE), output
    assert re.search(r"^errors = 0$", output, re.MULTILINE), output


def test_fault_patch_applies_and_says_so(tmp_path):
    assert FAULT.read_text().startswith("Deliberate test bug")
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    subprocess.run(["patch", "-p1", "--dry-run", "-i", str(FAULT)], cwd=tmp_path, check=True,
                   capture_output=True)


def test_runner_refuses_an_unknown_case(tmp_path):
    result = subprocess.run([sys.executable, str(RUNNER), "no_such_case"], capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin:/usr/local/bin"})
    assert result.returncode != 0
    assert "failures" not in result.stdout


def test_cases_are_dealt_into_two_balanced_groups():
    runner = load_runner()
    for cases in (runner.CASES, runner.CASES[::-1]):
        groups = runner.groups_of(cases)
        assert sorted(case for group in groups for case in group) == sorted(runner.CASES)
        loads = sorted(sum(runner.WEIGHTS[case] for case in group) for group in groups)
        assert len(groups) == 2 and loads[1] - loads[0] <= 10
    assert runner.groups_of(["stuck_comparator", "lock75", "ffe_off"]) == [["stuck_comparator"], ["lock75", "ffe_off"]]
    assert runner.groups_of(["lock75"]) == [["lock75"]]


def test_runner_prints_its_figures(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    result = subprocess.run([sys.executable, str(RUNNER), "lock75", "open_load"], capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stderr[-3000:]
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    assert figures["cases"] == "2"
    assert figures["failures"] == "0"
    assert figures["reset_unknowns"] == "0"
    assert 20 < float(figures["settling75_us"]) < 200


def test_ffe_registers_reset_to_the_deck_sets():
    from txlane import deck

    text = (ROOT / "rtl" / "lane_regs.sv").read_text()
    for cable, codes in deck.FFE_REGISTERS.items():
        found = tuple(int(re.search(rf"\b{tap}{cable}\s*<=\s*\d+'d(\d+);", text).group(1)) for tap in ("main", "pre", "post"))
        assert found == codes
    assert (deck.DEFAULT_CODES[75].main, deck.DEFAULT_CODES[75].pre, deck.DEFAULT_CODES[75].post) == deck.FFE_REGISTERS[75]


def test_training_entry_finds_the_match_and_flags_an_open_load(tmp_path):
    from txlane import deck
    from txlane.model.loop import train
    from txlane.model.params import Corner

    corner = Corner()
    found = train(corner, 75.0, folder=tmp_path)
    assert found.lock and not (found.open_load or found.low_load or found.timeout)
    assert abs(found.n - corner.match_code(75.4, 75)) < 10
    for tap in ("main", "pre", "post"):
        code = found.taps[tap]
        expected = math.floor(8 * code * (56 / max(found.n, 64) + 92 / 128) + 0.5) if code else 0
        assert found.replica[tap] == expected
    assert (found.taps["main"], found.taps["pre"], found.taps["post"]) == deck.FFE_REGISTERS[75]
    assert 20 < found.settling_us < 200
    assert len(found.time_us) == len(found.n_trace) == len(found.trim_trace) > 100

    opened = train(corner, math.inf, limit_us=40, folder=tmp_path)
    assert opened.open_load and not opened.lock and opened.n == 0
    assert math.isnan(opened.settling_us)
    assert opened.flags_seen["lock"] is None and opened.flags_seen["open_load"] < 40


def test_training_entry_rejects_a_garbled_request(tmp_path):
    from txlane.model.loop import train

    with pytest.raises(ValueError):
        train(resistance=75.0, load=60, folder=tmp_path)
    with pytest.raises(ValueError):
        train(resistance=-1.0, folder=tmp_path)


def test_trim_sar_runs_in_ngspice_d_cosim(tmp_path):
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "trim_sar"), str(ROOT / "rtl" / "trim_sar.sv")],
                   check=True)
    result = subprocess.run(["ngspice", "-b", str(ROOT / "tests" / "cases" / "trim_sar_cosim.cir")],
                            cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    found = {name: float(value) for name, value in
             re.findall(r"^(\w+)\s+=\s+(\S+)", result.stdout, re.MULTILINE)}
    # 20 mV less 3 mV a code stays positive up to code 70
    assert found["trim_code"] == pytest.approx(70)
    assert found["short_during"] == pytest.approx(1.2)
    assert found["short_after"] == pytest.approx(0.0)
    assert found["done_after"] == pytest.approx(1.2)
