"""Search of the mode codes at one corner on transistor simulations of tx_driver and the channel.

The termination code n is found as training finds it: with FFE off and static ones, n is stepped by
bisection until SDO equals REP. Delta is the code offset whose Z_out at 100 MHz lies nearest the load.
The FFE codes come from the far-end response to one main-tap pulse, scaled to every tap and summed over
PRBS7, which gives the eye of each candidate without a lane run for each.
"""

import argparse
import dataclasses
import os
import pathlib
import subprocess
import sys

import numpy as np

from . import eye
from .driver import TAPS, common, driver_call, static_inputs
from .lane import ROOT, UI, VCC, Codes
from .prbs import prbs

MAIN_FULL = {75: 86, 50: 127}
PEAK_CODES = {75: 106, 50: 160}
STEP_AMPS = 125e-6
DELTAS = range(0, 31, 3)


@dataclasses.dataclass
class Setup:
    header: pathlib.Path
    cells: pathlib.Path
    folder: pathlib.Path
    cable: int


def simulate(setup, name, lines):
    """Run a deck and return every 'name = value' or 'result_name=value' that it prints."""
    path = setup.folder / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n.end\n")
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=setup.folder)
    (setup.folder / f"{name}.log").write_text(done.stdout + done.stderr)
    values = {}
    for line in done.stdout.splitlines():
        words = line.split("=")
        if len(words) == 2 and "#" not in words[0]:
            try:
                values[words[0].strip().removeprefix("result_")] = float(words[1])
            except ValueError:
                continue
    if done.returncode != 0 or not values or "Error" in done.stdout:
        raise SystemExit(f"search: {name} failed, see {setup.folder / name}.log")
    return values


def balance(setup, codes):
    """SDO minus REP at static ones, volts."""
    lines = common(setup) + static_inputs(True) + [driver_call(codes, TAPS)]
    lines += [".control", "set num_threads=1", "op", "let result_sdo = v(sdo)", "let result_rep = v(rep)",
              "echo result_sdo=$&result_sdo", "echo result_rep=$&result_rep", ".endc"]
    values = simulate(setup, f"balance_n{codes.n}", lines)
    return values["sdo"] - values["rep"]


def find_n(setup, main):
    """Bisection on n over the 8-bit range: a low SDO asks for a smaller n."""
    low, high = 1, 255
    while high - low > 1:
        middle = (low + high) // 2
        if balance(setup, Codes(main=main, n=middle, delta=0)) < 0:
            high = middle
        else:
            low = middle
    below = abs(balance(setup, Codes(main=main, n=low, delta=0)))
    above = abs(balance(setup, Codes(main=main, n=high, delta=0)))
    return low if below <= above else high


def output_impedance(setup, codes):
    """Z_out at 100 MHz, worse of both static states, from an AC current into SDO with and without the load's share."""
    worst = None
    for ones in (True, False):
        lines = common(setup) + static_inputs(ones) + [driver_call(codes, TAPS), "iac 0 sdo dc 0 ac 1"]
        lines += [".control", "set num_threads=1", "ac lin 1 100meg 100meg",
                  "let result_zr = real(v(sdo))", "let result_zi = imag(v(sdo))",
                  "echo result_zr=$&result_zr", "echo result_zi=$&result_zi", ".endc"]
        values = simulate(setup, f"zout_{'ones' if ones else 'zeros'}_d{codes.delta}", lines)
        total = complex(values["zr"], values["zi"])
        load = load_impedance(setup)
        zout = abs(1 / (1 / total - 1 / load))
        if worst is None or abs(zout - setup.cable) > abs(worst - setup.cable):
            worst = zout
    return worst


def load_impedance(setup):
    lines = [f"load of {setup.cable} ohm", f".include {ROOT / 'channel' / f'channel{setup.cable}.spice'}",
             f"vvcc {VCC} 0 2.5", f"xchannel sdo rx channel{setup.cable}", f"rrx rx {VCC} {setup.cable}", "crx rx 0 250f",
             "iac 0 sdo dc 0 ac 1", ".control", "ac lin 1 100meg 100meg", "let result_zr = real(v(sdo))",
             "let result_zi = imag(v(sdo))", "echo result_zr=$&result_zr", "echo result_zi=$&result_zi", ".endc"]
    values = simulate(setup, "load", lines)
    return complex(values["zr"], values["zi"])


def pulse_response(setup, codes):
    """Far-end response to one main-tap bit, per ampere of tap current, sampled every UI/100 from the bit's start."""
    start, edge = 2e-9, 20e-12
    high, low = "{vcc}", "{vcc-0.3}"
    lines = common(setup) + [driver_call(codes, TAPS)]
    lines += [f"vmainp mainp_src 0 pulse({low} {high} {start} {edge} {edge} {UI - edge} 1)",
              f"vmainn mainn_src 0 pulse({high} {low} {start} {edge} {edge} {UI - edge} 1)",
              "rmainp mainp_src mainp 300", "rmainn mainn_src mainn 300"]
    for tap in ("pre", "post"):
        lines += [f"v{tap}p {tap}p_src 0 {low}", f"v{tap}n {tap}n_src 0 {high}", f"r{tap}p {tap}p_src {tap}p 300", f"r{tap}n {tap}n_src {tap}n 300"]
    stop = start + 6e-9
    table = setup.folder / "pulse.txt"
    lines += [".control", "set num_threads=1", f"tran 2p {stop} 0 5p", "set wr_singlescale", "set wr_vecnames",
              f"wrdata {table} v(rx)", "let result_done = 1", "echo result_done=$&result_done", ".endc"]
    simulate(setup, "pulse", lines)
    data = np.loadtxt(table, skiprows=1)
    times = start + np.arange(int(5.5e-9 / UI) * eye.PHASE_STEPS) * UI / eye.PHASE_STEPS
    response = eye.resample(data[:, 0], data[:, 1], times)
    settled = eye.resample(data[:, 0], data[:, 1], [start - UI])[0]
    return (settled - response) / (codes.main * STEP_AMPS)


def best_ffe(response, cable, pattern_bits=254):
    """FFE codes of the highest PRBS7 eye under the peak-current limit, from superposed pulse responses.

    A tap's far-end wave is the main tap's wave shifted by one UI, so one convolution serves every code.
    """
    bits = prbs(7, pattern_bits).astype(float)
    steps = eye.PHASE_STEPS
    span = len(response) // steps
    wave = np.zeros((pattern_bits, steps))
    for delay in range(span):
        wave += np.roll(bits, delay)[:, None] * response[delay * steps:(delay + 1) * steps][None, :]
    taps = {"main": wave[span:-1], "pre": wave[span + 1:], "post": wave[span - 1:-2]}
    # row j carries the cursor of bit j - cursor, where cursor is the UI of the response's peak
    cursor = int(np.argmax(response)) // steps
    sent = bits[span - cursor:len(bits) - 1 - cursor].astype(int)
    ones, zeros = sent == 1, sent == 0

    best = None
    for main in range(40, 128):
        for pre in range(0, 32):
            for post in range(0, 64):
                if main + pre + post > PEAK_CODES[cable]:
                    break
                rows = STEP_AMPS * (main * taps["main"] - pre * taps["pre"] - post * taps["post"])
                height = float((rows[ones].min(axis=0) - rows[zeros].max(axis=0)).max())
                if best is None or height > best[0]:
                    best = (height, main, pre, post)
    return best


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m txlane.search")
    parser.add_argument("--header", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--folder", default="build/search/typ")
    parser.add_argument("--cable", type=int, default=75, choices=(75, 50))
    parser.add_argument("--skip-ffe", action="store_true")
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    setup = Setup(pathlib.Path(args.header).resolve(), pathlib.Path(args.netlist).resolve(), folder, args.cable)

    main_code = MAIN_FULL[args.cable]
    n = find_n(setup, main_code)
    print(f"n = {n}")
    impedances = {delta: output_impedance(setup, Codes(main=main_code, n=n, delta=delta)) for delta in DELTAS}
    for delta, zout in impedances.items():
        print(f"zout_delta{delta}_ohm = {zout:.2f}")
    coarse = min(impedances, key=lambda key: abs(impedances[key] - args.cable))
    for delta in range(max(0, coarse - 2), coarse + 3):
        if delta not in impedances:
            impedances[delta] = output_impedance(setup, Codes(main=main_code, n=n, delta=delta))
            print(f"zout_delta{delta}_ohm = {impedances[delta]:.2f}")
    delta = min(impedances, key=lambda key: abs(impedances[key] - args.cable))
    print(f"delta = {delta}")
    if args.skip_ffe:
        return 0
    response = pulse_response(setup, Codes(main=64, n=n, delta=delta))
    np.savetxt(folder / "response.txt", response)
    height, main_ffe, pre, post = best_ffe(response, args.cable)
    print(f"main = {main_ffe}\npre = {pre}\npost = {post}\nestimated_eye_mv = {1e3 * height:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
