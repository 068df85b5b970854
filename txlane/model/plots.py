"""Bathtub of the PRBS31 run at one corner, written to doc/plots/bathtub.png."""

import argparse
import pathlib
import sys

import numpy as np

from .. import deck
from . import jitter, link, params, run

ROOT = pathlib.Path(__file__).resolve().parents[2]
TARGET = ROOT / "doc" / "plots" / "bathtub.png"


def empirical_bathtub(points, crossings):
    """Share of crossings that fall on the wrong side of each sampling point, both edges of the UI."""
    crossings = np.sort(np.asarray(crossings) / link.UI)
    count = len(crossings)
    if count == 0:
        raise link.ModelError("no crossings to draw a bathtub from")
    late = count - np.searchsorted(crossings, points, side="right")
    early = np.searchsorted(crossings, points - 1.0, side="left")
    return (late + early) / count


def draw(found, title, target=TARGET):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot as plt

    points = np.linspace(0.0, 1.0, 401)
    deterministic, sigma = found.deterministic / link.UI, found.random / link.UI
    model = jitter.bathtub(points, deterministic, sigma)
    measured = empirical_bathtub(points, found.crossings)
    floor = 1.0 / len(found.crossings)

    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    axes.semilogy(points, np.clip(model, 1e-18, 1), label=f"dual-Dirac, DJ {deterministic:.3f} UI, RJ {sigma:.4f} UI")
    shown = measured >= floor
    axes.semilogy(points[shown], measured[shown], ".", markersize=3, label=f"crossings of the run ({len(found.crossings)})")
    axes.axhline(jitter.TARGET_BER, color="grey", linestyle=":")
    opening = 1 - found.total / link.UI
    axes.annotate(f"TJ {found.total / link.UI:.3f} UI, opening {opening:.3f} UI at 1e-12",
                  xy=(0.5, jitter.TARGET_BER), xytext=(0.25, 1e-7), arrowprops={"arrowstyle": "->"})
    axes.set_ylim(1e-16, 1)
    axes.set_xlim(0, 1)
    axes.set_xlabel("sampling point after the middle of the crossings (UI)")
    axes.set_ylabel("error rate per transition")
    axes.set_title(title)
    axes.legend(loc="upper center", fontsize=8)
    axes.grid(True, which="major", alpha=0.3)
    figure.tight_layout()
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=120)
    plt.close(figure)
    return target


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m txlane.model.plots")
    parser.add_argument("--header", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--folder", default="build/model/plots")
    parser.add_argument("--cable", type=int, default=75, choices=params.LOADS)
    parser.add_argument("--corner", default="typ", help="the corner's name, for the title")
    args = parser.parse_args(argv)

    corner = params.Corner.from_blocks(args.header, args.netlist, args.folder)
    corner.name = args.corner
    load = args.cable
    n = int(round(corner.match_code(load + corner.cable_resistance, load)))
    main, pre, post = deck.FFE_REGISTERS[load]
    codes = deck.Codes(mode=deck.CABLES.index(load), main=main, pre=pre, post=post, n=n, beta=corner.beta_code[load])
    corner = run.mode_corner(corner, codes)
    responses = link.tap_responses(corner, run.channel_of(corner, load), codes.n, load)
    found = jitter.run(corner, responses, run.tap_codes(codes))
    title = f"PRBS31 at the far end, {load} ohm, {corner.name}, main/pre/post {codes.main}/{codes.pre}/{codes.post}"
    print(f"tj_ui = {found.total / link.UI:.4f}")
    print(f"wrote {draw(found, title)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
