"""Datasheet plots of anklet-tia from the run folders of signoff sim or signoff run.

usage: python scripts/plots.py RUN OUTDIR

RUN is either a sign-off folder (RUN/spec/BENCH/CORNER/) or a folder of single
runs made with --out RUN/BENCH-CORNER. The plots are written into OUTDIR.
"""

import math
import sys
from pathlib import Path

try:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
except ImportError:
    sys.stderr.write(f"error: matplotlib is not installed for {sys.executable}; "
                     "make a virtual environment outside the repository with it and "
                     "pass its python as PLOT_PYTHON\n")
    sys.exit(1)

CORNERS = ["tt", "slow_cold", "fast_hot"]
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
RANGES = {"a": "range A", "b": "range B"}


class PlotError(Exception):
    pass


def run_folder(run, bench, corner):
    for folder in (run / "spec" / bench / corner, run / f"{bench}-{corner}" / "spec" / bench / corner):
        if folder.is_dir():
            return folder
    raise PlotError(f"no run of {bench} at {corner} under {run}")


def read_table(path):
    """wrdata file with a header of vector names; a complex vector has two columns."""
    if not path.is_file():
        raise PlotError(f"no data file {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise PlotError(f"{path} holds {len(lines)} lines, too few for a header and two rows")
    names = [name.lower() for name in lines[0]]
    columns = [[] for _ in names]
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise PlotError(f"{path} line {number} has not {len(names)} columns")
        for index, text in enumerate(row):
            try:
                value = float(text)
            except ValueError:
                raise PlotError(f"{path} line {number}: '{text}' is not a number") from None
            if math.isnan(value) or math.isinf(value):
                raise PlotError(f"{path} line {number}: '{text}' is not a number")
            columns[index].append(value)
    return names, columns


def column(path, table, name, occurrence=0):
    names, columns = table
    found = [index for index, held in enumerate(names) if held == name]
    if len(found) <= occurrence:
        raise PlotError(f"{path} has no column {name}")
    return columns[found[occurrence]]


def complex_vector(path, table, name):
    real = column(path, table, name, 0)
    imaginary = column(path, table, name, 1)
    return [complex(re, im) for re, im in zip(real, imaginary)]


def read_levels(path):
    if not path.is_file():
        raise PlotError(f"no levels file {path}")
    words = path.read_text().split()
    if len(words) % 2:
        raise PlotError(f"{path} is not a list of names and values")
    levels = {}
    for key, text in zip(words[0::2], words[1::2]):
        try:
            levels[key] = float(text)
        except ValueError:
            raise PlotError(f"{path}: {key} '{text}' is not a number") from None
    return levels


def unwrap(phases):
    result = []
    for phase in phases:
        if result:
            while phase - result[-1] > 180:
                phase -= 360
            while phase - result[-1] < -180:
                phase += 360
        result.append(phase)
    return result


def new_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=(6.4, 2.6 + 1.6 * rows), sharex=True, squeeze=False)
    return figure, [row[0] for row in axes]


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)
    print(f"plots: wrote {path} ({path.stat().st_size // 1024} kB)")


def plot_ac(run, outdir):
    figure, (axis,) = new_figure()
    for corner in CORNERS:
        folder = run_folder(run, "ac", corner)
        for which, style in (("a", "-"), ("b", "--")):
            path = folder / f"ac_{which}_zero.txt"
            table = read_table(path)
            frequency = column(path, table, "frequency")
            z = complex_vector(path, table, "v(out)")
            axis.semilogx(frequency, [20 * math.log10(abs(value)) for value in z], style,
                          color=COLOURS[corner], label=f"{RANGES[which]}, {corner}")
    axis.set_xlim(1e4, 1e9)
    axis.set_ylim(40, 110)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("transimpedance (dB Ohm)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    save(figure, outdir / "tia-ac.png")


def plot_loop(run, outdir):
    figure, (magnitude_axis, phase_axis) = new_figure(2)
    for corner in CORNERS:
        folder = run_folder(run, "stb", corner)
        for which, style in (("a", "-"), ("b", "--")):
            path = folder / f"loop_{which}_zero.txt"
            table = read_table(path)
            frequency = column(path, table, "frequency")
            loop = complex_vector(path, table, "t")
            label = f"{RANGES[which]}, {corner}"
            magnitude_axis.semilogx(frequency, [20 * math.log10(abs(value)) for value in loop], style,
                                    color=COLOURS[corner], label=label)
            phase = unwrap([math.degrees(math.atan2(value.imag, value.real)) for value in loop])
            phase_axis.semilogx(frequency, phase, style, color=COLOURS[corner], label=label)
    magnitude_axis.axhline(0, color="black", linewidth=0.8)
    magnitude_axis.set_ylim(-40, 80)
    magnitude_axis.set_ylabel("loop gain (dB)")
    phase_axis.axhline(-180, color="black", linewidth=0.8)
    phase_axis.set_ylim(-270, 0)
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    phase_axis.set_xlim(1e4, 1e10)
    for axis in (magnitude_axis, phase_axis):
        axis.grid(True, which="both", alpha=0.3)
    magnitude_axis.legend(fontsize=7, ncol=2)
    save(figure, outdir / "tia-loop.png")


def plot_settle(run, outdir):
    figure, (step_axis, zoom_axis) = new_figure(2)
    for corner in CORNERS:
        folder = run_folder(run, "settle", corner)
        levels = read_levels(folder / "settle_levels.txt")
        path = folder / "settle.txt"
        table = read_table(path)
        names = table[0]
        times = column(path, table, names[0])
        values = column(path, table, names[1])
        step = levels["high"] - levels["low"]
        share = [(value - levels["low"]) / step for value in values]
        shifted = [(t - levels["rise"]) * 1e9 for t in times]
        step_axis.plot(shifted, share, color=COLOURS[corner], label=corner)
        zoom_axis.plot(shifted, [100 * (value - 1) for value in share], color=COLOURS[corner], label=corner)
    step_axis.set_ylabel("OUT, share of the step")
    zoom_axis.set_ylim(-3, 3)
    for limit in (-1, 1):
        zoom_axis.axhline(limit, color="black", linewidth=0.8, linestyle=":")
    zoom_axis.set_ylabel("error (% of step)")
    zoom_axis.set_xlabel("time after the rising input edge (ns)")
    zoom_axis.set_xlim(-20, 380)
    for axis in (step_axis, zoom_axis):
        axis.grid(True, alpha=0.3)
    step_axis.legend(fontsize=7)
    save(figure, outdir / "tia-settle.png")


def plot_startup(run, outdir, corner="tt"):
    figure, (axis,) = new_figure()
    folder = run_folder(run, "startup", corner)
    levels = read_levels(folder / "startup_levels.txt")
    ramps = sorted((int(key[4:-2]) for key in levels if key.startswith("t90_")))
    if not ramps:
        raise PlotError(f"{folder / 'startup_levels.txt'} names no ramp")
    for ramp in ramps:
        path = folder / f"startup_{ramp}us.txt"
        table = read_table(path)
        names = table[0]
        times = column(path, table, names[0])
        values = column(path, table, names[1])
        start = levels[f"t90_{ramp}us"]
        axis.plot([(t - start) * 1e6 for t in times], values, label=f"{ramp} us ramp")
    axis.axhline(levels["level"], color="black", linewidth=0.8, linestyle=":")
    axis.set_xlim(-4, 6)
    axis.set_xlabel(f"time after VDD reaches 90% (us), {corner}")
    axis.set_ylabel("OUT (V)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    save(figure, outdir / "tia-startup.png")


def plot_noise(run, outdir):
    figure, (axis,) = new_figure()
    for corner in CORNERS:
        folder = run_folder(run, "noise_spectrum", corner)
        for which, style in (("a", "-"), ("b", "--")):
            path = folder / f"noise_{which}.txt"
            table = read_table(path)
            frequency = column(path, table, "frequency")
            spectrum = column(path, table, "inoise_spectrum")
            axis.loglog(frequency, [value * 1e12 for value in spectrum], style,
                        color=COLOURS[corner], label=f"{RANGES[which]}, {corner}")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (pA/rtHz)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    save(figure, outdir / "tia-noise.png")


def main(argv):
    if len(argv) != 3:
        raise PlotError("usage: python scripts/plots.py RUN OUTDIR")
    run = Path(argv[1])
    outdir = Path(argv[2])
    if not run.is_dir():
        raise PlotError(f"no run folder {run}")
    outdir.mkdir(parents=True, exist_ok=True)
    plot_ac(run, outdir)
    plot_loop(run, outdir)
    plot_settle(run, outdir)
    plot_startup(run, outdir)
    plot_noise(run, outdir)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except PlotError as problem:
        sys.stderr.write(f"error: {problem}\n")
        sys.exit(1)
