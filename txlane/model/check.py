"""The model's PRBS7 eye against tx_driver and the channel on transistors, at given codes."""

import argparse
import pathlib
import sys

import numpy as np

from .. import deck, eye
from ..prbs import prbs
from . import blocks, link, params, run

WARMUP_BITS = 40
COMPARED_BITS = 254
TAIL_BITS = 40
START = 0.5e-9
EDGE = 20e-12
# far-end delays over which the alignment is searched
DELAYS = (1.8e-9, 2.8e-9)
RECENTRE_PASSES = 6


def data_source(name, node, stream, one_high):
    """A PWL source at data level through 300 ohm, changing at every UI boundary of the stream."""
    levels = [blocks.DATA_HIGH if bit == one_high else blocks.DATA_LOW for bit in stream]
    return [blocks.pattern_source(f"v{name}", f"{name}_src", levels, START, EDGE), f"r{name} {name}_src {node} 300"]


def transistor_deck(header, netlist, codes, bits, table):
    load = codes.cable
    lines = blocks.driver_head(f"tx_driver with PRBS7 into channel{load}", header, netlist,
                               deck.ROOT / "channel" / f"channel{load}.spice")
    lines += [line for line in blocks.driver_copy("x", codes, "zeros", None) if not line.startswith(("rpre", "rmain", "rpost"))]
    for tap, stream in blocks.tap_streams(bits).items():
        lines += data_source(f"{tap}p", f"{tap}p_x", stream, 1) + data_source(f"{tap}n", f"{tap}n_x", stream, 0)
    lines += [f"xchannel sdo_x rx channel{load}", f"rrx rx {deck.VCC} {load}", "crx rx 0 250f"]
    stop = START + (len(bits) + 20) * link.UI
    analysis = [f"tran 2p {stop:.4e} 0 2p", "set wr_singlescale", "set wr_vecnames", f"wrdata {table.name} v(rx)"]
    return lines + blocks.control(analysis, {})


def aligned_eye(time, voltage, sent, first_bit):
    """Eye of the compared bits at the far-end delay that opens it most, rows re-centred on the opening."""
    best = None
    for delay in np.arange(DELAYS[0], DELAYS[1], link.SAMPLE * 2):
        start = START + first_bit * link.UI + delay - link.UI / 2
        if start + len(sent) * link.UI > time[-1]:
            break
        rows = eye.fold(time, voltage, start, link.UI, len(sent))
        height = eye.eye_height(rows, sent)
        if best is None or height > best[0]:
            best = (height, start, rows)
    if best is None:
        raise link.ModelError("the run is too short for the compared bits at any delay")
    # A row holds one bit, so an opening cut by the row's edge is found only in part. Re-centring a few
    # times moves the cut to the closed side.
    _, start, rows = best
    for _ in range(RECENTRE_PASSES):
        start += (open_centre(eye.eye_openings(rows, sent)) - link.STEPS // 2) * link.SAMPLE
        rows = eye.fold(time, voltage, start, link.UI, len(sent))
    return link.Eye(eye.eye_height(rows, sent), eye.eye_width(rows, sent))


def open_centre(openings):
    """Middle phase of the longest run of open phases, the run allowed to wrap round the UI."""
    is_open = np.asarray(openings) > 0
    if not is_open.any():
        return int(np.argmax(openings))
    count = len(is_open)
    best_start, best_length = 0, 0
    for first in range(count):
        if is_open[first] and not is_open[first - 1] or is_open.all():
            length = 0
            while length < count and is_open[(first + length) % count]:
                length += 1
            if length > best_length:
                best_start, best_length = first, length
    return (best_start + best_length // 2) % count


def compare(corner, header, netlist, codes, folder):
    """Transistor and model PRBS7 eyes at the codes, and the model's error against the transistors in percent."""
    folder = pathlib.Path(folder)
    bits = prbs(7, WARMUP_BITS + COMPARED_BITS + TAIL_BITS + 2)
    table = folder / "rx.txt"
    table.unlink(missing_ok=True)
    blocks.simulate(folder, "check", transistor_deck(header, netlist, codes, bits, table), [])
    data = link.read_table(table, 2)
    sent = blocks.tap_streams(bits)["main"][WARMUP_BITS:WARMUP_BITS + COMPARED_BITS].astype(int)
    measured = aligned_eye(data[:, 0], data[:, 1], sent, WARMUP_BITS)
    model = run.link_eye(corner, codes, folder)
    error = 100 * abs(model.height - measured.height) / measured.height
    return measured, model, error


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m txlane.model.check")
    parser.add_argument("--header", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--folder", default="build/model/check")
    parser.add_argument("--cable", type=int, default=75, choices=params.LOADS)
    parser.add_argument("--codes", action="append", required=True, help="main,pre,post; may be given more than once")
    args = parser.parse_args(argv)

    folder = pathlib.Path(args.folder)
    corner = params.Corner.from_blocks(args.header, args.netlist, folder / "blocks")
    load = args.cable
    n = int(round(corner.match_code(load + corner.cable_resistance, load)))
    for text in args.codes:
        main, pre, post = (int(word) for word in text.split(","))
        codes = deck.Codes(mode=deck.CABLES.index(load), main=main, pre=pre, post=post, n=n, beta=corner.beta_code[load])
        measured, model, error = compare(corner, args.header, args.netlist, codes, folder / f"{main}_{pre}_{post}")
        name = f"{main}_{pre}_{post}"
        print(f"transistor_eye_{name}_mv = {1e3 * measured.height:.1f}")
        print(f"transistor_width_{name}_ui = {measured.width:.2f}")
        print(f"model_eye_{name}_mv = {1e3 * model.height:.1f}")
        print(f"model_width_{name}_ui = {model.width:.2f}")
        print(f"model_error_{name}_pct = {error:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
