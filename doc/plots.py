#!/usr/bin/env python3
"""Datasheet curves from the run folders of one `signoff run signoff/hall.toml`."""
import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import model_blocks  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
TEMPERATURES = {"cold": -40, "room": 25, "hot": 125}
T_RUN = 25e-6
T_FRAME = 40e-6
READ_TIME = 54.8e-6


class PlotError(Exception):
    pass


def find(roots, bench, corner):
    """The run folder of a bench at a corner, from the first of roots that holds it."""
    for root in roots:
        folder = Path(root) / "spec" / bench / corner
        if folder.is_dir():
            return folder
    raise PlotError(f"no run of {bench} at {corner} in {', '.join(str(root) for root in roots)}")


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None


def figures(text, pattern):
    return {match[0]: float(match[1]) for match in re.findall(rf"^({pattern}) = (\S+)$", text, re.M)}


def finish(figure, label, out):
    figure.text(0.01, 0.01, label, fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out, dpi=90)


def sweep(folder, code=16):
    points = re.findall(rf"^point {code} (-?\d+) (\S+)$", read(folder / "model_sweep.log"), re.M)
    if len(points) != 31:
        raise PlotError(f"{folder}: {len(points)} sweep points at code {code}, expected 31")
    return [int(field) for field, _ in points], [float(out) for _, out in points]


def plot_transfer(spec, label, out):
    fields, values = sweep(find(spec, "model", "tt"))
    slope, deviation = model_blocks.line_deviation(dict(zip(fields, values)))
    full_scale = slope * max(abs(field) for field in fields)
    error = [deviation[field] / full_scale * 100 for field in fields]

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    top.plot(fields, [v * 1e3 for v in values], "o-", markersize=3)
    top.set_ylabel("OUT - OUTREF (mV)")
    top.set_title("Output against field, code 16, tt (model)")
    bottom.plot(fields, error, "o-", markersize=3)
    bottom.set_ylabel("deviation (% FS)")
    bottom.set_xlabel("field (mT)")
    for axis in (top, bottom):
        axis.grid(True, alpha=0.3)
    finish(figure, label, out)


def plot_trim(spec, label, out):
    figure, axis = plt.subplots(figsize=(6, 4))
    for corner in CORNERS:
        gains = figures(read(find(spec, "model", corner) / "model_inamp.log"), r"gain\d+")
        if len(gains) != 32:
            raise PlotError(f"{corner}: {len(gains)} in-amp gains, expected 32")
        codes = range(32)
        axis.plot(codes, [gains[f"gain{code}"] for code in codes], "o-", markersize=3, label=corner)
    axis.set_xlabel("trim code")
    axis.set_ylabel("in-amp gain (V/V)")
    axis.set_title("In-amp gain against trim code (extracted layout)")
    axis.grid(True, alpha=0.3)
    axis.legend()
    finish(figure, label, out)


def plot_drift(spec, label, out):
    figure, axis = plt.subplots(figsize=(6, 4))
    for corner in CORNERS:
        gains = figures(read(find(spec, "drift", corner) / "command.log"), r"gain_(?:cold|room|hot)")
        if "gain_room" not in gains or len(gains) < 2:
            raise PlotError(f"{corner}: drift gains {sorted(gains)}")
        names = [name for name in TEMPERATURES if f"gain_{name}" in gains]
        axis.plot([TEMPERATURES[name] for name in names],
                  [(gains[f"gain_{name}"] / gains["gain_room"] - 1) * 100 for name in names],
                  "o-", label=corner)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("gain against 25 C (%)")
    axis.set_title("Electronic gain drift, plate mobility excluded (extracted in-amp)")
    axis.grid(True, alpha=0.3)
    axis.legend()
    finish(figure, label, out)


def plot_held(spec, label, out):
    lines = read(find(spec, "spin", "tt") / "spin_waves.txt").split("\n")
    names = lines[0].split()
    try:
        columns = [names.index(name) for name in ("time", "v(out)", "v(outref)", "v(xfe.xcore.va)")]
    except ValueError as missing:
        raise PlotError(f"spin_waves.txt: {missing}") from None

    # frame 1 at +10 mT, whose phases 1 to 3 hold frame 0's result, then the update
    # in phase 0 of frame 2 and the start of its hold
    start = T_RUN + T_FRAME
    time, held, amplifier = [], [], []
    for line in lines[1:]:
        words = line.split()
        if not words:
            continue
        values = [float(words[column]) for column in columns]
        if values[0] >= start:
            time.append((values[0] - start) * 1e6)
            held.append((values[1] - values[2]) * 1e3)
            amplifier.append(values[3] - values[2])
    if len(time) < 100 or time[-1] < 50:
        raise PlotError(f"spin_waves.txt: {len(time)} points after frame 1 starts, to {time[-1] if time else 0:.1f} us")

    hold = [value for moment, value in zip(time, held) if 12 <= moment <= 40]
    level = sum(hold) / len(hold)
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6, 6.5), sharex=True)
    top.plot(time, held)
    top.set_ylabel("OUT - OUTREF (mV)")
    top.set_title("Held output, tt (extracted in-amp)")
    middle.plot(time, held)
    middle.set_ylim(level - 2, level + 2)
    middle.set_ylabel("held, zoomed (mV)")
    bottom.plot(time, amplifier)
    bottom.set_ylabel("VA - REF (V)")
    bottom.set_xlabel("time from the start of the +10 mT frame (us)")
    for axis in (top, middle, bottom):
        axis.grid(True, alpha=0.3)
        for edge in range(0, int(time[-1]) + 1, 10):
            axis.axvline(edge, color="gray", linewidth=0.6)
        axis.axvspan(10, 40, color="green", alpha=0.06)
        axis.axvspan(50, time[-1], color="green", alpha=0.06)
        for instant in (READ_TIME - T_FRAME, READ_TIME):
            axis.axvline(instant * 1e6, color="red", linestyle="--", linewidth=0.8)
    finish(figure, label + ". Shaded: A5 holds. Dashed: read instants of the benches.", out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("label", help="the runs, as printed under every plot")
    parser.add_argument("runs", type=Path, nargs="+",
                        help="signoff's output folders, such as build/signoff/hall, searched in order")
    parser.add_argument("--out", type=Path, default=Path(__file__).resolve().parent)
    args = parser.parse_args()
    spec = args.runs
    try:
        plot_transfer(spec, args.label, args.out / "transfer.png")
        plot_trim(spec, args.label, args.out / "trim_gain.png")
        plot_drift(spec, args.label, args.out / "gain_drift.png")
        plot_held(spec, args.label, args.out / "held_output.png")
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
