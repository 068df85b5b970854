"""Plots for the documentation."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

from txlane import channel, eye  # noqa: E402

PLOT_DIR = Path(__file__).resolve().parents[1] / "doc" / "plots"


def plot_channel_loss(path=PLOT_DIR / "channel_loss.png"):
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    colours = {75: "tab:blue", 50: "tab:orange"}

    for z0 in channel.IMPEDANCES:
        result = channel.run_bench(z0, pulse=False)
        freq = result.freq / 1e9
        axes.plot(freq, 20 * np.log10(np.abs(result.channel_s21)), color=colours[z0],
                  label=f"channel{z0}: package, connector, coax")

    # both cables have the same S21, so one dashed line stands for both
    axes.plot(freq, 20 * np.log10(np.abs(result.cable_s21)), color="black",
              linestyle="--", linewidth=1, label="coax alone, either cable")

    axes.axvline(channel.F_REF / 1e9, color="grey", linewidth=0.8)
    axes.axhline(-channel.CABLE_LOSS_DB, color="grey", linewidth=0.8)
    axes.set_xlim(0, channel.AC_STOP / 1e9)
    axes.set_ylim(-35, 0)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("|S21| (dB)")
    axes.set_title("Channel loss, ngspice AC, matched ends")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="upper right")
    figure.tight_layout()

    return save_small(figure, path)


def save_small(figure, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.canvas.draw()
    image = Image.fromarray(np.asarray(figure.canvas.buffer_rgba())).convert("RGB")
    plt.close(figure)
    image.quantize(colors=64).save(path, optimize=True)
    return path


def plot_eye(waves, title, path=PLOT_DIR / "eye_typ.png"):
    """Far-end eye of a lane run, folded over two UIs around the compared bits."""
    from txlane import lane

    column = lane.read_table(waves)
    time, voltage = column["time"], column["v(rx)"]
    rows, start = lane.centred_fold(time, voltage, time[-1] - (lane.COMPARED_BITS + 20) * lane.UI, time[-1] - lane.UI)
    first = rows.shape[0] - lane.COMPARED_BITS
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    phase = np.arange(2 * eye.PHASE_STEPS) * lane.UI / eye.PHASE_STEPS * 1e12
    for row in range(first, rows.shape[0] - 1):
        axes.plot(phase, 1e3 * np.concatenate([rows[row], rows[row + 1]]), color="tab:blue", linewidth=0.3, alpha=0.4)
    axes.set_xlabel("time within two UIs (ps)")
    axes.set_ylabel("far-end receiver node (mV)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    return save_small(figure, path)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = plot_channel_loss()
    print(f"wrote {path.relative_to(channel.ROOT)}")
    if argv:
        path = plot_eye(argv[0], argv[1] if len(argv) > 1 else "far-end eye, typical corner, transistor lane")
        print(f"wrote {path.relative_to(channel.ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
