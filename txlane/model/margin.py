"""Margin scan of the lane's trained point: the model's PRBS7 eye as n and the main code move away from it."""

import argparse
import csv
import dataclasses
import math
import os
import pathlib
import sys

from .. import deck
from ..driver import SimulationError
from . import blocks, link, params, run as model

CABLE = 75
LIMIT_MV = 100.0
N_SCALES = tuple(round(0.7 + 0.05 * step, 2) for step in range(13))
SCAN_FILE = "margin_scan.csv"
COLUMNS = ("scan", "n", "main", "pre", "post", "eye_height_mv", "eye_width_ui")
SCANS = ("trained", "n", "main")


class MarginError(ValueError):
    pass


# codes of the scan

def scan_n_codes(trained, scales=N_SCALES):
    """n codes at the given multiples of the trained n, inside the 8-bit code, the trained n among them."""
    if not 1 <= trained <= params.N_CODE_MAX:
        raise MarginError(f"trained n {trained} is not a code")
    codes = {min(params.N_CODE_MAX, max(1, int(round(scale * trained)))) for scale in scales}
    return sorted(codes | {trained})


def scan_main_codes(codes, peak=None):
    """Main codes from 1 up to what the mode's peak leaves beside the codes' pre and post."""
    peak = params.PEAK_CODES[codes.cable] if peak is None else peak
    top = peak - codes.pre - codes.post
    if top < 1:
        raise MarginError(f"pre {codes.pre} and post {codes.post} leave no main code within a peak of {peak}")
    return list(range(1, top + 1))


# the pad at each n

def corner_at(corner, header, netlist, folder, load, n):
    """The corner with its pad steps and Z_out(f) taken again at n, the other taps at the step codes.

    The block runs take both at the match alone, and the link reads n nowhere else once they exist, so
    a scan over n needs its own pad at each code.
    """
    folder = pathlib.Path(folder) / f"n{n}"
    folder.mkdir(parents=True, exist_ok=True)
    step_codes = dataclasses.replace(blocks.mode_codes(corner, load, n, 0), **blocks.STEP_CODES[load])
    jobs = {f"pad_step{load}_{tap}": lambda tap=tap: blocks.pad_step(corner, header, netlist, folder, load, step_codes, tap)
            for tap in blocks.STEP_TAPS[load]}
    jobs[f"zout{load}"] = lambda: blocks.pad_impedance_state(corner, header, netlist, folder, load, n, "ones")
    found = dict(zip(jobs, blocks.in_parallel(list(jobs.values()))))
    return dataclasses.replace(corner, waves={**corner.waves, **found})


# the scan

def eye_row(scan, corner, codes):
    found = model.link_eye(corner, codes)
    return {"scan": scan, "n": codes.n, "main": codes.main, "pre": codes.pre, "post": codes.post,
            "eye_height_mv": 1e3 * found.height, "eye_width_ui": found.width}


def scan(corners, trained, mains):
    """Rows of the trained point, of n at its FFE codes and of main at its n, pre and post.

    `corners` maps each scanned n to the Corner whose pad was taken there.
    """
    if trained.n not in corners:
        raise MarginError(f"no pad at the trained n {trained.n}")
    rows = [eye_row("trained", corners[trained.n], trained)]
    rows += [eye_row("n", corner, dataclasses.replace(trained, n=n)) for n, corner in sorted(corners.items())]
    rows += [eye_row("main", corners[trained.n], dataclasses.replace(trained, main=main)) for main in mains]
    return rows


def passing_range(rows, key, trained, limit_mv=LIMIT_MV):
    """Lowest and highest `key` of the unbroken run of rows at or above the limit that holds the trained value.

    None when the trained point itself is under the limit.
    """
    if not rows:
        raise MarginError(f"no rows to scan over {key}")
    heights = {}
    for row in rows:
        height = float(row["eye_height_mv"])
        if not math.isfinite(height):
            raise MarginError(f"eye height at {key} = {row[key]} is not a number")
        if row[key] in heights:
            raise MarginError(f"{key} = {row[key]} appears twice in the scan")
        heights[row[key]] = height
    values = sorted(heights)
    if trained not in heights:
        raise MarginError(f"the scan over {key} does not hold the trained {key} {trained}")
    if heights[trained] < limit_mv:
        return None
    index = values.index(trained)
    low = high = index
    while low > 0 and heights[values[low - 1]] >= limit_mv:
        low -= 1
    while high < len(values) - 1 and heights[values[high + 1]] >= limit_mv:
        high += 1
    return values[low], values[high]


def summary(rows, limit_mv=LIMIT_MV):
    """The trained point and the ranges of n and main over which the eye stays at or above the limit."""
    trained = [row for row in rows if row["scan"] == "trained"]
    if len(trained) != 1:
        raise MarginError(f"the scan holds {len(trained)} trained points, not one")
    point = trained[0]
    figures = {f"trained_{name}_code": point[name] for name in ("n", "main", "pre", "post")}
    figures.update(trained_eye_height_mv=point["eye_height_mv"], trained_eye_width_ui=point["eye_width_ui"])
    for key in ("n", "main"):
        part = [row for row in rows if row["scan"] == key]
        if not part:
            raise MarginError(f"the scan holds no rows over {key}")
        found = passing_range(part, key, point[key], limit_mv)
        figures[f"{key}_scan_low_code"] = min(row[key] for row in part)
        figures[f"{key}_scan_high_code"] = max(row[key] for row in part)
        if found is not None:
            figures[f"{key}_low_code"], figures[f"{key}_high_code"] = found
    return figures


# the scan's file

def write_scan(path, rows):
    path = pathlib.Path(path)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({**row, "eye_height_mv": f"{row['eye_height_mv']:.3f}",
                             "eye_width_ui": f"{row['eye_width_ui']:.3f}"})
    return path


def read_scan(path):
    """Rows of a scan file, every field checked."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MarginError(f"no scan file {path}")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if tuple(reader.fieldnames or ()) != COLUMNS:
            raise MarginError(f"{path} has columns {reader.fieldnames}, not {', '.join(COLUMNS)}")
        rows = []
        for number, record in enumerate(reader, start=2):
            try:
                if record["scan"] not in SCANS or None in record.values():
                    raise ValueError(record["scan"])
                row = {"scan": record["scan"], **{name: int(record[name]) for name in ("n", "main", "pre", "post")},
                       "eye_height_mv": float(record["eye_height_mv"]), "eye_width_ui": float(record["eye_width_ui"])}
            except (TypeError, ValueError) as error:
                raise MarginError(f"{path} line {number} is garbled: {error}") from None
            if not math.isfinite(row["eye_height_mv"]) or not math.isfinite(row["eye_width_ui"]):
                raise MarginError(f"{path} line {number} holds a value that is not a number")
            rows.append(row)
    summary(rows)
    return rows


# the bench

def trained_codes(corner, cable, folder):
    """n from training on the model with mission mode at half ones, and the FFE codes that the logic loaded
    from the cable's register, as the lane bench takes them."""
    from ..adapt import MISSION_US, MODES, TRAINING_LIMIT_US
    from . import loop

    result = loop.train(corner, resistance=cable, load=cable, density=0.5, mission_us=MISSION_US,
                        limit_us=TRAINING_LIMIT_US, folder=folder / "logic")
    if math.isnan(result.settling_us):
        raise SimulationError(f"training never locked on the {cable} ohm cable")
    return deck.Codes(mode=MODES[cable], n=result.n, beta=corner.beta_code[cable], **result.taps)


def run(args):
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = os.environ.get("SIGNOFF_HEADER") or args.header
    cells = os.environ.get("SIGNOFF_NETLIST") or args.netlist
    for what, path in (("corner header (SIGNOFF_HEADER)", header), ("cell netlist (SIGNOFF_NETLIST)", cells)):
        if not path or not pathlib.Path(path).is_file():
            raise SimulationError(f"no {what}")
    name = os.environ.get("SIGNOFF_CORNER") or folder.name

    start = model.cpu_seconds()
    corner = params.Corner.from_blocks(header, cells, folder / "model")
    trained = trained_codes(corner, CABLE, folder)
    corners = {n: corner_at(corner, header, cells, folder / "scan", CABLE, n) for n in scan_n_codes(trained.n)}
    rows = scan(corners, trained, scan_main_codes(trained))
    write_scan(folder / SCAN_FILE, rows)

    figures = summary(rows)
    # the trained point on the pad that the block runs took at the match, as the lane's model reads it
    figures["trained_eye_match_pad_mv"] = 1e3 * model.link_eye(corner, trained).height
    figures["match_code"] = int(round(corner.match_code(CABLE + corner.cable_resistance, CABLE)))
    figures["cpu_s"] = model.cpu_seconds() - start
    if "n_low_code" not in figures:
        print(f"* {name}: the trained point's eye is under {LIMIT_MV:g} mV, so no range holds", file=sys.stderr)
    print(f"* {name}: scan written to {folder / SCAN_FILE}", file=sys.stderr)
    return figures


def draw(pairs):
    """The margin-scan plot from CORNER=CSV pairs."""
    from .. import plots

    scans = {}
    for text in pairs:
        corner, _, path = text.partition("=")
        if not corner or not path:
            raise MarginError(f"--plot takes CORNER=CSV, not {text!r}")
        scans[corner] = read_scan(path)
    return plots.plot_margin_scan(scans)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m txlane.model.margin")
    parser.add_argument("--header", help="corner header, when not run by signoff")
    parser.add_argument("--netlist", help="cell netlist, when not run by signoff")
    parser.add_argument("--folder", default="build/margin/run")
    parser.add_argument("--plot", nargs="+", metavar="CORNER=CSV", help="draw doc/plots/margin_scan.png from scan files")
    args = parser.parse_args(argv)
    try:
        if args.plot:
            print(f"wrote {draw(args.plot)}")
            return 0
        figures = run(args)
    except (SimulationError, MarginError, link.ModelError, ValueError, RuntimeError) as error:
        print(f"margin: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
