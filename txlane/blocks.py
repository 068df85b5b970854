"""Writes the block-bench configuration: the corners of benches/corners.toml, every cell and every deck."""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent


def configuration():
    cells = sorted(path.stem for path in (ROOT / "cells").glob("*.sch"))
    lines = [(ROOT / "benches" / "corners.toml").read_text().rstrip(), "", "[library]"]
    lines += ["cells = [" + ", ".join(f'"{cell}"' for cell in cells) + "]", 'schematic = "build/netlists/{cell}.spice"']
    for deck in sorted((ROOT / "benches" / "blocks").glob("*.sp")):
        lines += ["", "[[bench]]", f'name = "{deck.stem}"', f'deck = "benches/blocks/{deck.name}"', "minutes = 60"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    target = pathlib.Path(sys.argv[1])
    target.parent.mkdir(parents=True, exist_ok=True)
    text = configuration()
    if not target.is_file() or target.read_text() != text:
        target.write_text(text)
