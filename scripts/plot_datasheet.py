"""Datasheet plots from the copied signoff sim runs that make datasheet-plots leaves in build/datasheet."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, __file__.rsplit("/", 1)[0])
import bits  # noqa: E402
import compress  # noqa: E402
import waveform  # noqa: E402

try:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import matplotlib.ticker
except ImportError:
    waveform.fail("no matplotlib: install it with 'python3 -m pip install --user matplotlib'")

CORNERS = ["tt", "slow_hot", "slow_cold", "fast_cold"]
COLOURS = {"tt": "black", "slow_hot": "tab:red", "slow_cold": "tab:blue", "fast_cold": "tab:green"}
EXTRACTED = re.compile(r"^\* (\S+), extracted by ", re.M)
CELL = re.compile(r"^\* (\w+)$", re.M)


class Run:
    """One copied run folder, build/datasheet/BENCH.CORNER."""

    def __init__(self, data, bench, corner):
        self.bench, self.corner = bench, corner
        self.folder = Path(data) / f"{bench}.{corner}"
        try:
            self.command = (self.folder / "command").read_text().strip()
        except OSError:
            waveform.fail(f"{self.folder}: no command file, so no run of {bench} at {corner} was copied")

    def points(self):
        """Folders of the run's points, such as tt or tt_tramp_10n."""
        found = sorted(path for path in (self.folder / self.bench).glob(f"{self.corner}*") if path.is_dir())
        if not found:
            waveform.fail(f"{self.folder}: no run folder of {self.bench} at {self.corner}")
        return found

    def figure(self, name, point=None):
        """A figure that the run printed, so that a dead circuit is never plotted."""
        point = point or self.points()[0]
        text = "".join(path.read_text() for path in (point / "run.log", point / "post.log") if path.exists())
        match = re.search(rf"^{name} = (\S+)\s*$", text, re.M)
        if not match:
            waveform.fail(f"{point}: no '{name} = ' line, so the run gave no figure")
        return float(match[1])

    def cells(self):
        """(extracted, schematic) block names from the run's cells.spice."""
        text = (self.points()[0] / "cells.spice").read_text()
        extracted = EXTRACTED.findall(text)
        schematic = [name for name in CELL.findall(text) if not name.startswith("sky130_")]
        return extracted, schematic


def listed(names):
    return " and ".join([", ".join(names[:-1]), names[-1]] if len(names) > 1 else names)


def caption(runs, commit):
    """Two lines naming the runs and what was simulated."""
    first = runs[0]
    corners = [run.corner for run in runs]
    command = first.command if len(runs) == 1 else first.command.replace(f"--corner {first.corner}", f"--corner {{{', '.join(corners)}}}")
    extracted, schematic = first.cells()
    for run in runs[1:]:
        if run.cells() != (extracted, schematic):
            waveform.fail(f"{run.folder}: other blocks extracted than in {first.folder}")
    if extracted:
        circuit = f"Transistor circuit: {listed(extracted)} extracted from their layouts, {listed(schematic)} as schematics"
    else:
        circuit = "Transistor circuit, every block as a schematic"
    return f"Run: {command}, at commit {commit}\n{circuit}."


def canvas(title):
    fig, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    fig.subplots_adjust(left=0.11, right=0.97, top=0.91, bottom=0.25)
    axes.set_title(title, fontsize=11)
    axes.grid(True, which="both", alpha=0.3)
    return fig, axes


def save(fig, runs, commit, path):
    fig.text(0.01, 0.01, caption(runs, commit), fontsize=7.5, va="bottom")
    fig.savefig(path, dpi=100)
    plt.close(fig)
    size = path.stat().st_size // 1024
    if size >= 100:
        waveform.fail(f"{path} is {size} kB, more than the 100 kB that a datasheet plot may take")
    print(f"wrote {path} ({size} kB)")


def post_arguments(bench):
    """--name value pairs of a bench's post script in signoff/readout.toml."""
    with open("signoff/readout.toml", "rb") as stream:
        entries = {entry["name"]: entry for entry in tomllib.load(stream)["bench"]}
    return dict(re.findall(r"--([\w-]+) (\S+?);?(?=\s|$)", entries[bench].get("post", "")))


# Plots

def gain(data, commit, out):
    runs = [Run(data, "ac", corner) for corner in CORNERS]
    fig, axes = canvas("Differential gain, detector open-circuit voltage to output")
    for run in runs:
        run.figure("gain_db")
        freq, vectors = waveform.read(run.points()[0] / "ac_response.txt", ["response"])
        axes.semilogx(freq, vectors["response"], color=COLOURS[run.corner],
                      label=f"{run.corner}, {run.figure('bw_ghz'):.2f} GHz")
    axes.axhline(26, color="grey", linestyle="--")
    axes.axvline(1e9, color="grey", linestyle=":")
    axes.text(1.2e8, 23.5, "26 dB min at 100 MHz", fontsize=8, color="dimgrey")
    axes.text(1.1e9, 2, "1 GHz min\n-3 dB point", fontsize=8, color="dimgrey")
    axes.set_xlim(1e6, 2e10)
    axes.set_ylim(0, 40)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Gain (dB)")
    axes.legend(fontsize=8, loc="lower center")
    save(fig, runs, commit, out / "gain.png")


def noise(data, commit, out):
    runs = [Run(data, "noise_density", corner) for corner in ("tt", "slow_hot")]
    fig, axes = canvas("Input-referred noise density")
    for run in runs:
        figure_nv = run.figure("vn_nv")
        freq, vectors = waveform.read(run.points()[0] / "noise_density.txt", ["vn_density"])
        at_100m = float(np.interp(np.log(1e8), np.log(freq), vectors["vn_density"]))
        if abs(at_100m / figure_nv - 1) > 0.01:
            waveform.fail(f"{run.folder}: the sweep gives {at_100m:.3f} nV/rtHz at 100 MHz, the bench {figure_nv:.3f}")
        axes.loglog(freq, vectors["vn_density"], color=COLOURS[run.corner],
                    label=f"{run.corner}, {figure_nv:.2f} nV/rtHz at 100 MHz")
    axes.axhline(3.5, color="grey", linestyle="--")
    axes.axvline(1e8, color="grey", linestyle=":")
    axes.text(1.2e6, 3.7, "3.5 nV/rtHz max at 100 MHz", fontsize=8, color="dimgrey")
    axes.set_xlim(1e6, 1e10)
    axes.set_ylim(1, 100)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Noise (nV/rtHz)")
    axes.legend(fontsize=8, loc="upper right")
    save(fig, runs, commit, out / "noise.png")


def compression(data, commit, out):
    run = Run(data, "compression", "tt")
    settings = post_arguments("compression")
    point = run.figure("op1db_mvppd")
    time, vectors = waveform.read(run.points()[0] / "compression_wave.txt", ["vin", "vout"])
    levels = compress.steps(time, vectors["vin"], vectors["vout"], 200e6, float(settings["first-ns"]),
                            float(settings["step-ns"]), int(settings["steps"]), int(settings["settle-cycles"]))
    found = compress.one_db_point(levels)
    if found is None or abs(1e3 * found / point - 1) > 1e-3:
        waveform.fail(f"{run.folder}: the steps give a 1 dB point other than the bench's {point:.1f} mVppd")
    vin = np.array([2e3 * ain for ain, _, _ in levels])
    vout = np.array([2e3 * aout for _, aout, _ in levels])
    vin_point = float(np.exp(np.interp(np.log(point), np.log(vout), np.log(vin))))

    fig, axes = canvas("Output against input at 200 MHz")
    axes.loglog(vin, vout, "o-", color="black", markersize=4, label="steps of the bench")
    axes.loglog(vin, vin * vout[0] / vin[0], "--", color="grey", label="first step's gain")
    axes.plot([vin_point], [point], "s", color="tab:red", markersize=8,
              label=f"1 dB point, {point:.0f} mVppd out")
    axes.axhline(400, color="tab:red", linestyle=":")
    axes.text(vin[-1], 430, "400 mVppd min", fontsize=8, color="tab:red", ha="right")
    axes.set_ylim(vout[0] / 2, vout.max() * 2)
    for axis, ticks in ((axes.xaxis, [5, 10, 20, 50, 100, 200, 500]), (axes.yaxis, [200, 400, 1000, 2000])):
        axis.set_ticks(ticks)
        axis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
        axis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set_xlabel("Detector open-circuit voltage (mVpp)")
    axes.set_ylabel("Differential output (mVppd)")
    axes.legend(fontsize=8, loc="upper left")
    save(fig, [run], commit, out / "compression.png")


def startup(data, commit, out):
    run = Run(data, "startup", "tt")
    fig, panels = plt.subplots(2, 1, figsize=(6.4, 4.0), dpi=100)
    fig.subplots_adjust(left=0.11, right=0.97, top=0.86, bottom=0.25, hspace=0.6)
    fig.suptitle("Supply current from power-up, then en off and on twice", fontsize=11)
    for point, axes in zip(run.points(), panels):
        ramp = point.name.split("tramp_")[-1].replace("n", " ns").replace("u", " us")
        time, vectors = waveform.read(point / "startup_wave.txt", ["isupply"])
        axes.plot(time * 1e6, vectors["isupply"] * 1e3, color="black", linewidth=1)
        axes.set_title(f"{ramp} supply ramp, slowest start settled in {run.figure('settle_us', point):.2f} us (2 us max)",
                       fontsize=8.5, loc="left")
        axes.set_xlim(0, time[-1] * 1e6)
        axes.set_ylabel("Supply (mA)")
        axes.grid(True, alpha=0.3)
    panels[1].set_xlabel("Time (us)")
    save(fig, [run], commit, out / "startup.png")


def link(data, commit, out):
    run = Run(data, "link", "tt")
    settings = post_arguments("link")
    errors = run.figure("errors")
    point = run.points()[0]
    time, vectors = waveform.read(point / "link_wave.txt", ["vout"])
    windows = bits.read_windows(point / "link_windows.txt")
    centres, expected = bits.counted_bits(windows, 1.0)
    count, delay, _, threshold = bits.check(time * 1e9, vectors["vout"], centres, expected,
                                            float(settings["vin-pp"]), 1.0, 2.0)
    if count != errors:
        waveform.fail(f"{point}: {count} wrong bits here, {errors:g} in the bench")

    fig, axes = canvas(f"Link eye at 1 Gb/s, PRBS-7, {len(centres)} counted bits, {count} wrong")
    grid = np.linspace(-1.0, 1.0, 201)
    for centre in centres:
        trace = np.interp(centre + delay + grid, time * 1e9, vectors["vout"])
        axes.plot(grid, trace * 1e3, color="tab:blue", alpha=0.2, linewidth=0.8, antialiased=False)
    for level in (threshold, -threshold):
        axes.axhline(level * 1e3, color="tab:red", linestyle="--", linewidth=1)
    axes.axvline(0, color="grey", linestyle=":")
    axes.text(0.03, threshold * 1e3 + 2, "bit checker's threshold", fontsize=8, color="tab:red")
    axes.set_xlim(-1, 1)
    axes.set_xlabel(f"Time from the sampling instant (ns), {delay:.2f} ns after the detector's bit centre")
    axes.set_ylabel("Differential output (mV)")
    save(fig, [run], commit, out / "link_eye.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("data", help="folder of the copied runs")
    parser.add_argument("out", help="folder for the PNGs")
    args = parser.parse_args(argv)

    try:
        commit = (Path(args.data) / "commit").read_text().strip()
    except OSError:
        waveform.fail(f"{args.data}: no commit file")
    plt.rcParams.update({"font.size": 9})
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        for plot in (gain, noise, compression, startup, link):
            plot(args.data, commit, out)
    except waveform.WaveError as error:
        waveform.fail(str(error))


if __name__ == "__main__":
    main()
