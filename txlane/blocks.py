"""Writes the block-bench configuration (the corners of benches/corners.toml, every cell and every deck),
with --adapt the lane's adapt bench at the crossed corners, or with --margin the model's margin scan at the
lane's corners."""

import argparse
import pathlib
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CROSSINGS = ("slow_cold", "slow_cold_high", "fast_hot_low", "slow_fast_passives", "fast_slow_passives")
MARGIN_CORNERS = ("typ", "slow", "fast")
MARGIN_COMMAND = "python3 -m txlane.model.margin"
MARGIN_MINUTES = 45


def configuration():
    cells = sorted(path.stem for path in (ROOT / "cells").glob("*.sch"))
    lines = [(ROOT / "benches" / "corners.toml").read_text().rstrip(), "", "[library]"]
    lines += ["cells = [" + ", ".join(f'"{cell}"' for cell in cells) + "]", 'schematic = "build/netlists/{cell}.spice"']
    for deck in sorted((ROOT / "benches" / "blocks").glob("*.sp")):
        lines += ["", "[[bench]]", f'name = "{deck.stem}"', f'deck = "benches/blocks/{deck.name}"', "minutes = 60"]
    return "\n".join(lines) + "\n"


def toml_value(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise ValueError(f"no TOML form for {value!r}")


def lane_bench(lane, name):
    benches = [bench for bench in lane.get("bench", []) if bench.get("name") == name]
    if len(benches) != 1:
        raise ValueError(f"signoff/lane.toml has {len(benches)} {name} benches, not one")
    return benches[0]


def single_bench_configuration(corners, names, lane, bench, note):
    """One bench with the lane's library and drawn cells, at the named corners of a parsed corners file, in
    the order given."""
    by_name = {corner["name"]: corner for corner in corners.get("corner", [])}
    missing = [name for name in names if name not in by_name]
    if missing:
        raise ValueError(f"the corners file has no corner {', '.join(missing)}")
    if "library" not in lane:
        raise ValueError("signoff/lane.toml has no [library]")

    lines = [f"kind = {toml_value(corners['kind'])}", f"kit = {toml_value(corners['kit'])}", "", "[models]",
             f"no_liberty = {toml_value(note)}"]
    for name in names:
        lines += ["", "[[corner]]"] + [f"{key} = {toml_value(value)}" for key, value in by_name[name].items()]
    lines += ["", "[library]"] + [f"{key} = {toml_value(value)}" for key, value in lane["library"].items()]
    lines += ["", "[[bench]]"] + [f"{key} = {toml_value(value)}" for key, value in bench.items()]
    # the lane's drawn cells, so that the bench simulates their extraction as the lane's does
    for cell in lane.get("cell", []):
        lines += ["", "[[cell]]"] + [f"{key} = {toml_value(value)}" for key, value in cell.items()]
    return "\n".join(lines) + "\n"


def adapt_configuration(corners_text=None, lane_text=None, crossings=CROSSINGS):
    """The adapt bench of signoff/lane.toml, its library and drawn cells and nothing else, at the crossings of benches/corners.toml."""
    if corners_text is None:
        corners_text = (ROOT / "benches" / "corners.toml").read_text()
    if lane_text is None:
        lane_text = (ROOT / "signoff" / "lane.toml").read_text()
    corners, lane = tomllib.loads(corners_text), tomllib.loads(lane_text)
    return single_bench_configuration(corners, crossings, lane, lane_bench(lane, "adapt"),
                                      "the lane's adapt bench at the crossed corners, run by hand")


def margin_configuration(limits_text=None, lane_text=None, corners=MARGIN_CORNERS):
    """The model's margin scan, a command bench with the adapt bench's cells, at the corners of the lane's limits."""
    if limits_text is None:
        limits_text = (ROOT / "signoff" / "lane.limits.toml").read_text()
    if lane_text is None:
        lane_text = (ROOT / "signoff" / "lane.toml").read_text()
    limits, lane = tomllib.loads(limits_text), tomllib.loads(lane_text)
    bench = {"name": "margin", "command": MARGIN_COMMAND, "cell": lane_bench(lane, "adapt")["cell"],
             "minutes": MARGIN_MINUTES}
    return single_bench_configuration(limits, corners, lane, bench,
                                      "the model's margin scan of the trained point, run by hand")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("target", type=pathlib.Path)
    which = parser.add_mutually_exclusive_group()
    which.add_argument("--adapt", action="store_true", help="the adapt bench at the crossings")
    which.add_argument("--margin", action="store_true", help="the margin scan at typ, slow and fast")
    args = parser.parse_args()
    args.target.parent.mkdir(parents=True, exist_ok=True)
    text = adapt_configuration() if args.adapt else margin_configuration() if args.margin else configuration()
    if not args.target.is_file() or args.target.read_text() != text:
        args.target.write_text(text)
