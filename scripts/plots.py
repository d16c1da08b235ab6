#!/usr/bin/env python3
#------------------------------------------------------------------------------
# plots.py   datasheet figures from the bench runs
#------------------------------------------------------------------------------
import argparse
import math
import pathlib
import re
import sys

WAKE_LSB_V = 1.953125e-3
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
SIZE = (7.0, 3.0)
DPI = 100


class PlotError(Exception):
    pass


# run data

def read_columns(path, columns):
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != columns:
            raise PlotError(f"{path}:{number}: {len(words)} columns, not {columns}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise PlotError(f"{path}:{number}: not a number: {line.strip()}") from None
        if not all(map(math.isfinite, row)):
            raise PlotError(f"{path}:{number}: not finite: {line.strip()}")
        rows.append(row)
    if not rows:
        raise PlotError(f"{path}: no data")
    return [list(column) for column in zip(*rows)]


def read_figures(path, names):
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    found = {}
    for line in path.read_text().splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise PlotError(f"{path}: {match.group(1)} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise PlotError(f"{path}: no {', '.join(missing)}")
    return found


def run_folder(runs, bench, corner):
    return pathlib.Path(runs) / f"{bench}_{corner}" / "spec" / bench / corner


def run_commit(runs, bench, corner):
    path = pathlib.Path(runs) / f"{bench}_{corner}.commit"
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    commit = path.read_text().strip()
    if not commit:
        raise PlotError(f"{path}: empty")
    return commit


def caption(runs, bench, corners):
    commits = {corner: run_commit(runs, bench, corner) for corner in corners}
    if len(set(commits.values())) == 1:
        where = f"{', '.join(corners)}, commit {commits[corners[0]]}"
    else:
        where = ", ".join(f"{corner} at commit {commit}" for corner, commit in commits.items())
    return f"scripts/plots.py (make plots), {bench} bench at {where}"


# measurements

def linearity(levels):
    if len(levels) < 3:
        raise PlotError(f"{len(levels)} levels, too few for a transfer")
    lsb = (levels[-1] - levels[0]) / (len(levels) - 1)
    if lsb <= 0:
        raise PlotError("full scale does not lie above zero scale")
    inl = [(level - levels[0]) / lsb - code for code, level in enumerate(levels)]
    dnl = [(upper - lower) / lsb - 1 for lower, upper in zip(levels, levels[1:])]
    return lsb, inl, dnl


def worst(values):
    return max(values, key=abs)


def value_at(times, values, when):
    for index in range(1, len(times)):
        if times[index] >= when:
            start, end = times[index - 1], times[index]
            share = (when - start) / (end - start) if end > start else 0.0
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise PlotError(f"no sample at {when:g} s")


def window_mean(times, values, start, end):
    inside = [value for time, value in zip(times, values) if start < time < end]
    if not inside:
        raise PlotError(f"no sample between {start:g} and {end:g} s")
    return sum(inside) / len(inside)


# drawing

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot
    matplotlib.pyplot.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3,
                                       "lines.linewidth": 1.0})
    return matplotlib.pyplot


def save(figure, text, path):
    figure.text(0.01, 0.01, text, fontsize=6.5, color="0.35")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(path, dpi=DPI, pil_kwargs={"optimize": True})
    size = pathlib.Path(path).stat().st_size
    print(f"{path}: {size / 1024:.0f} kB")


# figures

def transfer(runs, doc):
    plt = pyplot()
    corners = ["tt", "ss_cold", "ff_hot"]
    measured = {}
    for corner in corners:
        folder = run_folder(runs, "dc", corner)
        codes, levels = read_columns(folder / "dc_levels.txt", 2)
        if len(levels) != 256 or codes != [float(code) for code in range(256)]:
            raise PlotError(f"{folder}: levels are not codes 0 to 255 in order")
        lsb, inl, dnl = linearity(levels)
        printed = read_figures(folder / "run.log", ["inl_lsb", "dnl_lsb"])
        if abs(max(map(abs, inl)) - printed["inl_lsb"]) > 1e-3 or \
           abs(max(map(abs, dnl)) - printed["dnl_lsb"]) > 1e-3:
            raise PlotError(f"{folder}: levels disagree with the bench's own INL and DNL")
        measured[corner] = (levels, inl, dnl)

    figure, (left, middle, right) = plt.subplots(1, 3, figsize=SIZE)
    codes = range(256)
    left.plot(codes, measured["tt"][0], color="C0")
    left.set(xlabel="code", ylabel="out (V)", title="transfer, tt", xlim=(0, 255))
    for axes, index, label, other in ((middle, 1, "INL", "ss_cold"), (right, 2, "DNL", "ff_hot")):
        for corner, colour in ((other, "C3"), ("tt", "C0")):
            values = measured[corner][index]
            axes.plot(range(len(values)), values, color=colour, linewidth=0.6,
                      label=f"{corner}, worst {worst(values):+.3f}")
        axes.set(xlabel="code", ylabel=f"{label} (LSB)", title=f"{label}, endpoint fit", xlim=(0, 255))
        axes.legend(loc="lower right", fontsize=6.5)
    save(figure, caption(runs, "dc", corners), pathlib.Path(doc) / "transfer.png")
    plt.close(figure)


def step(runs, doc):
    plt = pyplot()
    folder = run_folder(runs, "settle", "tt")
    times, vout = read_columns(folder / "settle_out.txt", 2)
    settle_ns = read_figures(folder / "run.log", ["settle_up_ns"])["settle_up_ns"]

    # levels as the bench reads them
    edge, final = 1e-6, 1.59e-6
    lsb = (value_at(times, vout, 1.59e-6) - value_at(times, vout, 0.99e-6)) / 255
    settled = window_mean(times, vout, final - 5e-9, final)
    shown = [(time, value) for time, value in zip(times, vout) if 0.95e-6 < time < 1.6e-6]
    nanoseconds = [(time - edge) * 1e9 for time, _ in shown]
    volts = [value for _, value in shown]

    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    left.plot(nanoseconds, volts, color="C0")
    left.set(xlabel="time from the code edge (ns)", ylabel="out (V)", title="code 0 to 255, tt")
    right.plot(nanoseconds, [(value - settled) / lsb for value in volts], color="C0")
    right.axhspan(-0.5, 0.5, color="C2", alpha=0.2, label="0.5 LSB band")
    right.axvline(settle_ns, color="C3", linestyle="--", label=f"settled at {settle_ns:.0f} ns")
    right.set(xlabel="time from the code edge (ns)", ylabel="out - final (LSB)", ylim=(-4, 4),
              xlim=(0, 590), title="settling into the band")
    right.legend(loc="lower right", fontsize=6.5)
    save(figure, caption(runs, "settle", ["tt"]), pathlib.Path(doc) / "step.png")
    plt.close(figure)


def wake(runs, doc):
    plt = pyplot()
    folder = run_folder(runs, "wake", "tt")
    times, vout = read_columns(folder / "wake_out.txt", 2)
    # wake_out.txt is the start after a short power-down; wake_us is the worse
    # of both starts, so the marker takes this start's own figure
    wake_us = read_figures(folder / "run.log", ["wake_short_us"])["wake_short_us"]

    # midscale before power-down, as the bench reads it
    lsb = WAKE_LSB_V
    midscale = window_mean(times, vout, 1.9e-6, 1.99e-6)
    micro = [time * 1e6 for time in times]

    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    left.plot(micro, vout, color="C0")
    left.axvspan(2.0, 7.0, color="0.85", label="pd high")
    left.set(xlabel="time (us)", ylabel="out (V)", title="code 128, short power-down and release, tt",
             xlim=(0, 11))
    left.legend(loc="upper right", fontsize=6.5)
    after = [(time, value) for time, value in zip(micro, vout) if 6.9 < time < 11]
    right.plot([time - 7.0 for time, _ in after], [(value - midscale) / lsb for _, value in after],
               color="C0")
    right.axhspan(-0.5, 0.5, color="C2", alpha=0.2, label="0.5 LSB band")
    right.axvline(wake_us, color="C3", linestyle="--", label=f"within the band at {wake_us:.2f} us")
    right.set(xlabel="time from pd release (us)", ylabel="out - midscale (LSB)", ylim=(-4, 4),
              xlim=(-0.1, 4), title="wake-up")
    right.legend(loc="lower right", fontsize=6.5)
    save(figure, caption(runs, "wake", ["tt"]), pathlib.Path(doc) / "wake.png")
    plt.close(figure)


def noise(runs, doc):
    plt = pyplot()
    folder = run_folder(runs, "noise", "tt")
    codes = [0, 128, 255]
    names = [f"noise_{kind}_{code}" for code in codes for kind in ("nv", "uv")]
    printed = read_figures(folder / "run.log", names)

    figure, axes = plt.subplots(figsize=(SIZE[0] * 0.8, SIZE[1] * 1.1))
    for code, colour in zip(codes, ("C0", "C1", "C3")):
        frequency, density = read_columns(folder / f"noise_{code}.txt", 2)
        axes.loglog(frequency, [value * 1e9 for value in density], color=colour,
                    label=f"code {code}: {printed[f'noise_nv_{code}']:.0f} nV/sqrt(Hz) at 100 kHz, "
                          f"{printed[f'noise_uv_{code}']:.0f} uV rms to 2 MHz")
    axes.axvline(2e6, color="0.5", linestyle=":", label="end of the integral")
    axes.set(xlabel="frequency (Hz)", ylabel="out noise (nV/sqrt(Hz))",
             title="output noise density, tt (estimate, static code)")
    axes.legend(loc="upper right", fontsize=6.5)
    save(figure, caption(runs, "noise", ["tt"]), pathlib.Path(doc) / "noise.png")
    plt.close(figure)


def spectrum(runs, doc):
    plt = pyplot()
    folder = run_folder(runs, "model", "tt")
    printed = read_figures(folder / "command.log", ["sfdr_dbc"])
    frequency, level = read_columns(folder / "spectrum_dbc.txt", 2)

    figure, axes = plt.subplots(figsize=SIZE)
    axes.vlines([f / 1e3 for f in frequency], -140, level, color="C0", linewidth=0.6)
    axes.axhline(-44, color="C3", linestyle=":", label="-44 dBc, the specification's SFDR")
    axes.axhline(-printed["sfdr_dbc"], color="0.4", linestyle="--",
                 label=f"largest spur, SFDR {printed['sfdr_dbc']:.1f} dBc")
    axes.set(xlabel="frequency (kHz)", ylabel="dBc", ylim=(-140, 5), xlim=(0, 2000),
             title="model output, 409 cycles in 4096 updates at 4 MS/s, 95 % of full scale, tt")
    axes.legend(loc="upper right", fontsize=7)
    save(figure, caption(runs, "model", ["tt"]), pathlib.Path(doc) / "spectrum.png")
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", help="folder of the make plots runs")
    parser.add_argument("doc", help="folder for the PNGs")
    args = parser.parse_args()
    try:
        transfer(args.runs, args.doc)
        step(args.runs, args.doc)
        wake(args.runs, args.doc)
        noise(args.runs, args.doc)
        spectrum(args.runs, args.doc)
    except PlotError as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()
