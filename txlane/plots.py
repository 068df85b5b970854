"""Plots for the documentation."""

import argparse
import math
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


# training runs: label, loop.train arguments, colour
LOCK_RUNS = (
    ("75 ohm", dict(resistance=75.0, load=75, mission_us=5.0), "tab:blue"),
    ("50 ohm", dict(resistance=50.0, load=50, mission_us=5.0), "tab:orange"),
)
BAD_LOAD_RUNS = (
    ("open cable", dict(resistance=math.inf, load=75, limit_us=170.0), "tab:red"),
    ("25 ohm load", dict(resistance=25.0, load=75, limit_us=170.0), "tab:green"),
)
FLAG_LABELS = {"lock": "LOCK", "open_load": "OPEN", "low_load": "LOW", "timeout": "TIMEOUT"}


def training_trace(result):
    """Time (us), n and trim of a TrainingResult as equal-length arrays, checked."""
    time = np.asarray(result.time_us, dtype=float)
    n = np.asarray(result.n_trace)
    trim = np.asarray(result.trim_trace)
    if time.ndim != 1 or time.size == 0:
        raise ValueError("training result holds no trace")
    if n.shape != time.shape or trim.shape != time.shape:
        raise ValueError(f"trace lengths differ: time {time.shape}, n {n.shape}, trim {trim.shape}")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise ValueError("trace times must be finite and rising")
    if n.min() < 0 or n.max() > 255 or trim.min() < 0 or trim.max() > 127:
        raise ValueError("n or trim outside its code range")
    return time, n, trim


def flag_marks(result):
    """(time in us, flag label, n at that time) for every flag that rose, earliest first."""
    time, n, _ = training_trace(result)
    seen = result.flags_seen
    missing = set(FLAG_LABELS) - set(seen)
    if missing:
        raise ValueError(f"training result lacks flag times for {sorted(missing)}")

    marks = []
    for flag, label in FLAG_LABELS.items():
        rose = seen[flag]
        if rose is None:
            continue
        if not math.isfinite(rose) or not time[0] - 1e-9 <= rose <= time[-1] + 1e-9:
            raise ValueError(f"{label} rose at {rose!r} us, outside the trace")
        index = min(int(np.searchsorted(time, rose - 1e-9)), time.size - 1)
        marks.append((float(rose), label, int(n[index])))
    return sorted(marks)


def run_training(runs, corner):
    from txlane.model import loop

    results = []
    for label, arguments, colour in runs:
        result = loop.train(corner=corner, seed=1, **arguments)
        training_trace(result)
        results.append((label, colour, result))
    return results


def draw_training_column(n_axes, trim_axes, results, title, legend_location):
    for index, (label, colour, result) in enumerate(results):
        time, n, trim = training_trace(result)
        n_axes.plot(time, n, drawstyle="steps-post", color=colour, linewidth=1.0, label=f"{label}, n {n[-1]}")
        trim_axes.plot(time, trim, drawstyle="steps-post", color=colour, linewidth=1.0,
                       linestyle=("-", "--")[index % 2], label=f"{label}, trim {trim[-1]}")

        for rose, flag, code in flag_marks(result):
            n_axes.plot(rose, code, marker="o", markersize=4, color=colour)
            # text above low codes and below high ones keeps it inside the axes
            offset = 10 if code < 200 else -14
            n_axes.annotate(f"{flag} {rose:.1f} us", (rose, code), textcoords="offset points",
                            xytext=(4, offset), fontsize=7, color=colour)

    n_axes.set_title(title, fontsize=9)
    n_axes.set_ylabel("n")
    n_axes.set_ylim(-10, 270)
    trim_axes.set_ylabel("trim")
    trim_axes.set_xlabel("time from reset (us)")
    for axes in (n_axes, trim_axes):
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=7, loc=legend_location)


def plot_training_trace(path=PLOT_DIR / "training_trace.png", corner=None):
    from txlane.model.params import Corner

    corner = corner if corner is not None else Corner()
    locks = run_training(LOCK_RUNS, corner)
    bad_loads = run_training(BAD_LOAD_RUNS, corner)

    figure, axes = plt.subplots(2, 2, figsize=(9, 5.6), dpi=100, sharex="col",
                                gridspec_kw={"height_ratios": (3, 1)})
    draw_training_column(axes[0, 0], axes[1, 0], locks, "lock, mode matching the load", "lower right")
    draw_training_column(axes[0, 1], axes[1, 1], bad_loads, "bad loads, 75 ohm mode", "center right")
    figure.suptitle(f"Training, model with the logic: the RTL in Icarus (cocotb) around the plant of "
                    f"txlane.model.loop\n{corner.name} parameters of txlane.model.params.Corner, seed 1",
                    fontsize=9)
    figure.tight_layout()

    for label, _, result in locks + bad_loads:
        flags = ", ".join(f"{flag} at {rose:.2f} us" for rose, flag, _ in flag_marks(result)) or "no flag"
        print(f"{label}: n = {result.n}, trim = {result.trim}, {flags}")
    return save_small(figure, path)


MARGIN_COLOURS = {"typ": "tab:blue", "slow": "tab:red", "fast": "tab:green"}


def plot_margin_scan(scans, path=PLOT_DIR / "margin_scan.png", limit_mv=100.0):
    """Model eye against n and against main at each corner, from the rows of txlane.model.margin."""
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.6), dpi=100, sharey=True)
    for corner, rows in scans.items():
        colour = MARGIN_COLOURS.get(corner, "black")
        point = [row for row in rows if row["scan"] == "trained"]
        if len(point) != 1:
            raise ValueError(f"the {corner} scan holds {len(point)} trained points, not one")
        point = point[0]
        for panel, key in zip(axes, ("n", "main")):
            part = sorted((row for row in rows if row["scan"] == key), key=lambda row: row[key])
            if not part:
                raise ValueError(f"the {corner} scan holds no rows over {key}")
            panel.plot([row[key] for row in part], [row["eye_height_mv"] for row in part], color=colour,
                       marker="." if key == "n" else None, linewidth=1.0, label=corner)
            panel.plot(point[key], point["eye_height_mv"], marker="o", markersize=6, color=colour,
                       markerfacecolor="none")
        label = f"{corner}: n {point['n']}, {point['main']}/{point['pre']}/{point['post']}"
        axes[1].plot([], [], color=colour, marker="o", markerfacecolor="none", linestyle="none", label=label)

    # a closed eye (negative height) is left below the axes, so the margin near the limit stays readable
    top = max(row["eye_height_mv"] for rows in scans.values() for row in rows)
    for panel in axes:
        panel.axhline(limit_mv, color="black", linestyle="--", linewidth=0.8)
        panel.set_ylim(0, 10 * math.ceil(top / 10) + 10)
        panel.grid(True, linewidth=0.3)
    axes[0].set_xlabel("termination code n (trained FFE codes)")
    axes[1].set_xlabel("main code (trained n, pre and post)")
    axes[0].set_ylabel("far-end eye height, PRBS7 (mV)")
    axes[0].legend(fontsize=7, loc="lower right")
    handles, labels = axes[1].get_legend_handles_labels()
    trained = [index for index, text in enumerate(labels) if ":" in text]
    axes[1].legend([handles[index] for index in trained], [labels[index] for index in trained], fontsize=7,
                   loc="lower right", title="trained point, main/pre/post", title_fontsize=7)
    figure.suptitle(f"Margin scan of the trained point, model, 75 ohm, limit {limit_mv:g} mV dashed",
                    fontsize=9)
    figure.tight_layout()
    return save_small(figure, path)


CORNER_NAMES = {"typ": "typical", "slow": "slow", "fast": "fast"}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m txlane.plots")
    parser.add_argument("--eye", action="append", default=[], metavar="CORNER=WAVES",
                        help="a lane run's waves.txt, drawn as doc/plots/eye_CORNER.png; may be given for each corner")
    args = parser.parse_args(argv)
    eyes = []
    for text in args.eye:
        corner, _, waves = text.partition("=")
        if corner not in CORNER_NAMES or not waves:
            parser.error(f"--eye takes CORNER=WAVES with CORNER one of {', '.join(CORNER_NAMES)}, not {text!r}")
        eyes.append((corner, waves))

    paths = [plot_channel_loss(), plot_training_trace()]
    for corner, waves in eyes:
        title = f"far-end eye, {CORNER_NAMES[corner]} corner, transistor lane"
        paths.append(plot_eye(waves, title, PLOT_DIR / f"eye_{corner}.png"))
    for path in paths:
        print(f"wrote {path.relative_to(channel.ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
