"""Generator: writes the output stage's kit devices from the IHP KLayout PCells to build/layout/devices.gds."""

import os
import sys

KLAYOUT_TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path.insert(0, os.path.join(KLAYOUT_TECH, "python"))
sys.path.insert(0, os.path.join(KLAYOUT_TECH, "python", "pycell4klayout-api", "source", "python"))

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# cell name, PCell, parameters
DEVICES = [
    ("npn_g2_x1", "npn13G2", {"Nx": 1}),
    ("npn_g2_x2", "npn13G2", {"Nx": 2}),
    ("npn_g2_x3", "npn13G2", {"Nx": 3}),
    ("npn_g2_x6", "npn13G2", {"Nx": 6}),
    ("npn_v_x1_l3", "npn13G2V", {"Nx": 1, "le": "3u"}),
    ("npn_v_x2_l3", "npn13G2V", {"Nx": 2, "le": "3u"}),
    ("npn_v_x2_l4", "npn13G2V", {"Nx": 2, "le": "4u"}),
    ("npn_v_x4_l4", "npn13G2V", {"Nx": 4, "le": "4u"}),
    ("npn_v_x3_l5", "npn13G2V", {"Nx": 3, "le": "5u"}),
    ("rppd_rep", "rppd", {"w": "4u", "l": "3.58u", "b": 0}),
    ("rppd_r75", "rppd", {"w": "16u", "l": "0.9u", "b": 0}),
    ("rppd_r50", "rppd", {"w": "20u", "l": "0.6u", "b": 0}),
]


def main(path):
    layout = pya.Layout()
    layout.dbu = 0.001
    for name, pcell, params in DEVICES:
        variant = layout.create_cell(pcell, "SG13_dev", params)
        if variant is None:
            raise SystemExit(f"no PCell {pcell}")
        cell = layout.create_cell(name)
        cell.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
        cell.flatten(True)
    for cell in list(layout.each_cell()):
        if cell.name not in {name for name, _, _ in DEVICES}:
            layout.delete_cell(cell.cell_index())
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout/devices.gds")
