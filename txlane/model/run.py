"""The model's entry for the benches: eye and total jitter at a corner's parameters and codes."""

import argparse
import dataclasses
import pathlib
import resource
import sys
import time

from .. import deck
from . import jitter, link, params


def mode_corner(corner, codes):
    """The corner with the codes' beta register in place of its own for the codes' mode."""
    return dataclasses.replace(corner, beta_code={**corner.beta_code, codes.cable: codes.beta})


def channel_of(corner, load, folder=None):
    channel = corner.waves.get(f"channel{load}")
    if channel is None:
        if folder is None:
            raise link.ModelError(f"the corner holds no channel{load} and no folder was given to run it")
        channel = link.channel_ac(load, folder)
        corner.waves[f"channel{load}"] = channel
    return channel


def tap_codes(codes):
    return {"pre": codes.pre, "main": codes.main, "post": codes.post}


def link_eye(corner, codes, folder=None):
    """PRBS7 eye at the far-end node, in volts and UI."""
    corner = mode_corner(corner, codes)
    return link.prbs7_eye(corner, channel_of(corner, codes.cable, folder), tap_codes(codes), codes.n, codes.cable)


def find_ffe(corner, codes, folder=None):
    """The codes with main, pre and post of the highest PRBS7 eye within the mode's peak, and that eye in volts."""
    corner = mode_corner(corner, codes)
    found, height = link.best_ffe(corner, channel_of(corner, codes.cable, folder), codes.n, codes.cable)
    return dataclasses.replace(codes, rmain=None, rpre=None, rpost=None, **found), height


def evaluate(corner, codes, folder=None, bits=jitter.RUN_BITS, seed=jitter.SEED):
    """Eye height (mV) and width (UI) of PRBS7, and the dual-Dirac TJ (UI) of a PRBS31 run at 1e-12."""
    corner = mode_corner(corner, codes)
    channel = channel_of(corner, codes.cable, folder)
    taps = tap_codes(codes)
    eye = link.prbs7_eye(corner, channel, taps, codes.n, codes.cable)
    responses = link.tap_responses(corner, channel, codes.n, codes.cable)
    found = jitter.run(corner, responses, taps, bits=bits, seed=seed)
    return {"eye_height_mv": 1e3 * eye.height, "eye_width_ui": eye.width, **found.in_ui(), "jitter_bits": bits}


def corner_figures(corner):
    """The block simulations' numbers that the model and the loop plant read, in the units we quote."""
    figures = {"i_unit_ua": 1e6 * corner.i_unit, "r_rep_ohm": corner.r_rep, "replica_gain": corner.replica_gain,
               "duty": corner.duty, "filter_tau_ns": 1e9 * corner.filter_tau,
               "driver_noise_uv": 1e6 * corner.driver_noise, "tail_gain": corner.tail_gain}
    figures.update({f"{tap}_gain": gain for tap, gain in corner.tap_gain.items()})
    for load in params.LOADS:
        figures[f"zout_a{load}_ohm"] = corner.zout_a[load]
        figures[f"zout_b{load}_ohm"] = corner.zout_b[load]
    return figures


def cpu_seconds():
    """CPU time of this process and of the simulators it has waited for."""
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return time.process_time() + children.ru_utime + children.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m txlane.model.run")
    parser.add_argument("--header", required=True, help="corner header, as signoff writes it")
    parser.add_argument("--netlist", required=True, help="the cells' netlist")
    parser.add_argument("--folder", default="build/model/run")
    parser.add_argument("--cable", type=int, default=75, choices=params.LOADS)
    parser.add_argument("--bits", type=int, default=jitter.RUN_BITS)
    args = parser.parse_args(argv)

    start = cpu_seconds()
    folder = pathlib.Path(args.folder)
    corner = params.Corner.from_blocks(args.header, args.netlist, folder)
    blocks_seconds = cpu_seconds() - start
    for name, value in {**corner_figures(corner), **corner.checks}.items():
        print(f"{name} = {value:.6g}")

    # n where the loop would settle with the corner's beta, then the FFE codes at that n
    load = args.cable
    n = int(round(corner.match_code(load + corner.cable_resistance, load)))
    codes = deck.Codes(mode=deck.CABLES.index(load), n=n, beta=corner.beta_code[load])
    codes, _ = find_ffe(corner, codes, folder)
    figures = evaluate(corner, codes, folder, bits=args.bits)
    figures.update(n=codes.n, main=codes.main, pre=codes.pre, post=codes.post, blocks_cpu_s=blocks_seconds,
                   model_cpu_s=cpu_seconds() - start - blocks_seconds)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
