"""Writes the block-bench configuration (the corners of benches/corners.toml, every cell and every deck),
or with --adapt the lane's adapt bench at the crossed corners."""

import argparse
import pathlib
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CROSSINGS = ("slow_cold", "slow_cold_high", "fast_hot_low", "slow_fast_passives", "fast_slow_passives")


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


def adapt_configuration(corners_text=None, lane_text=None, crossings=CROSSINGS):
    """The adapt bench of signoff/lane.toml, its library and drawn cells and nothing else, at the crossings of benches/corners.toml."""
    if corners_text is None:
        corners_text = (ROOT / "benches" / "corners.toml").read_text()
    if lane_text is None:
        lane_text = (ROOT / "signoff" / "lane.toml").read_text()
    corners = tomllib.loads(corners_text)
    lane = tomllib.loads(lane_text)

    by_name = {corner["name"]: corner for corner in corners.get("corner", [])}
    missing = [name for name in crossings if name not in by_name]
    if missing:
        raise ValueError(f"benches/corners.toml has no corner {', '.join(missing)}")
    benches = [bench for bench in lane.get("bench", []) if bench.get("name") == "adapt"]
    if len(benches) != 1:
        raise ValueError(f"signoff/lane.toml has {len(benches)} adapt benches, not one")
    if "library" not in lane:
        raise ValueError("signoff/lane.toml has no [library]")

    lines = [f"kind = {toml_value(corners['kind'])}", f"kit = {toml_value(corners['kit'])}", "", "[models]",
             'no_liberty = "the lane\'s adapt bench at the crossed corners, run by hand"']
    for name in crossings:
        lines += ["", "[[corner]]"] + [f"{key} = {toml_value(value)}" for key, value in by_name[name].items()]
    lines += ["", "[library]"] + [f"{key} = {toml_value(value)}" for key, value in lane["library"].items()]
    lines += ["", "[[bench]]"] + [f"{key} = {toml_value(value)}" for key, value in benches[0].items()]
    # the lane's drawn cells, so that the bench simulates their extraction as the lane's does
    for cell in lane.get("cell", []):
        lines += ["", "[[cell]]"] + [f"{key} = {toml_value(value)}" for key, value in cell.items()]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("target", type=pathlib.Path)
    parser.add_argument("--adapt", action="store_true", help="the adapt bench at the crossings")
    args = parser.parse_args()
    args.target.parent.mkdir(parents=True, exist_ok=True)
    text = adapt_configuration() if args.adapt else configuration()
    if not args.target.is_file() or args.target.read_text() != text:
        args.target.write_text(text)
