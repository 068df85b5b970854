"""Search of the mode codes at one corner on transistor simulations of tx_driver and the channel.

The termination code n is found as training finds it: with FFE off and static ones, n is stepped by
bisection until SDO equals REP. Beta is the register whose Z_out at 100 MHz lies nearest the load.
The FFE codes come from the far-end response to one main-tap pulse, scaled to every tap and summed over
PRBS7, which gives the eye of each candidate without a lane run for each.
"""

import argparse
import dataclasses
import pathlib
import sys

import numpy as np

from . import eye
from .adapt import BETA, MODES, Runs, impedance_at
from .deck import UI, Codes
from .driver import HIGH, LOW, Setup, common, driver_call, run, static_inputs, values
from .model.params import PEAK_CODES
from .prbs import prbs

STEP_AMPS = 125e-6
BETAS = range(40, 121, 8)


def training_codes(cable, n, beta=None):
    """Codes of training: FFE off at the mode's main code, static ones."""
    return Codes(mode=MODES[cable], n=n, beta=BETA[cable] if beta is None else beta).ffe_off()


def balance(setup, codes):
    """SDO minus REP at static ones, volts."""
    lines = common(setup) + static_inputs(True) + [driver_call(codes)]
    lines += [".control", "set num_threads=1", "op", "let sdo_minus_rep = v(sdo) - v(rep)", "print sdo_minus_rep", ".endc"]
    return values(run(setup.folder, f"balance_{setup.cable}_n{codes.n}_b{codes.beta}", lines), ["sdo_minus_rep"])["sdo_minus_rep"]


def find_n(setup, beta=None):
    """Bisection on n over the 8-bit range: a low SDO asks for a smaller n."""
    low, high = 1, 255
    while high - low > 1:
        middle = (low + high) // 2
        if balance(setup, training_codes(setup.cable, middle, beta)) < 0:
            high = middle
        else:
            low = middle
    below = balance(setup, training_codes(setup.cable, low, beta))
    above = balance(setup, training_codes(setup.cable, high, beta))
    if below < 0 or above > 0:
        return low if below < 0 else high
    return low if below <= -above else high


def output_impedance(setup, codes):
    """Z_out at 100 MHz, the one of both static states furthest from the load."""
    runs = Runs(setup)
    found = []
    for ones in (True, False):
        frequency, impedance, _balance = runs.sweep(codes, setup.cable, ones, f"zout_{'ones' if ones else 'zeros'}_b{codes.beta}")
        found.append(impedance_at(frequency, impedance))
    return max(found, key=lambda value: abs(value - setup.cable))


def pulse_response(setup, codes):
    """Far-end response to one main-tap bit, per ampere of tap current, sampled every UI/100 from the bit's start."""
    start, edge = 2e-9, 20e-12
    lines = common(setup) + [driver_call(codes)]
    lines += [f"vmainp mainp_src 0 pulse({LOW} {HIGH} {start} {edge} {edge} {UI - edge} 1)",
              f"vmainn mainn_src 0 pulse({HIGH} {LOW} {start} {edge} {edge} {UI - edge} 1)",
              "rmainp mainp_src mainp 300", "rmainn mainn_src mainn 300"]
    for tap in ("pre", "post"):
        lines += [f"v{tap}p {tap}p_src 0 {LOW}", f"v{tap}n {tap}n_src 0 {HIGH}", f"r{tap}p {tap}p_src {tap}p 300", f"r{tap}n {tap}n_src {tap}n 300"]
    stop = start + 6e-9
    table = setup.folder / "pulse.txt"
    lines += [".control", "set num_threads=1", f"tran 2p {stop} 0 5p", "set wr_singlescale", "set wr_vecnames",
              f"wrdata {table} v(rx)", ".endc"]
    run(setup.folder, "pulse", lines)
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


def impedance_at_beta(setup, beta):
    """Training's n and the Z_out it gives, for one beta register."""
    n = find_n(setup, beta)
    zout = output_impedance(setup, training_codes(setup.cable, n, beta))
    print(f"beta{beta}_n = {n}\nbeta{beta}_zout_ohm = {zout:.2f}")
    return zout


def find_beta(setup):
    """The beta register whose Z_out at the code training finds lies nearest the load.

    Z_out falls as beta rises, so a coarse grid brackets the load and bisection over whole codes ends it.
    """
    found = {beta: impedance_at_beta(setup, beta) for beta in BETAS}
    above = [beta for beta in found if found[beta] >= setup.cable]
    below = [beta for beta in found if found[beta] < setup.cable]
    if above and below:
        low, high = max(above), min(below)
        while high - low > 1:
            middle = (low + high) // 2
            found[middle] = impedance_at_beta(setup, middle)
            if found[middle] >= setup.cable:
                low = middle
            else:
                high = middle
    return min(found, key=lambda beta: abs(found[beta] - setup.cable))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m txlane.search")
    parser.add_argument("--header", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--folder", default="build/search/typ")
    parser.add_argument("--cable", type=int, default=75, choices=(75, 50))
    parser.add_argument("--skip-beta", action="store_true")
    parser.add_argument("--skip-ffe", action="store_true")
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    setup = Setup(pathlib.Path(args.header).resolve(), pathlib.Path(args.netlist).resolve(), folder, args.cable)

    beta = BETA[args.cable] if args.skip_beta else find_beta(setup)
    n = find_n(setup, beta)
    print(f"beta = {beta}\nn = {n}")
    if args.skip_ffe:
        return 0
    codes = dataclasses.replace(training_codes(args.cable, n, beta), main=64)
    response = pulse_response(setup, codes)
    np.savetxt(folder / "response.txt", response)
    height, main_ffe, pre, post = best_ffe(response, args.cable)
    print(f"main = {main_ffe}\npre = {pre}\npost = {post}\nestimated_eye_mv = {1e3 * height:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
