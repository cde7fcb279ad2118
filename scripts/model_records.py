"""Long records with the real-number model: bit errors against detector swing, and the eye against run length.

Both read a parameter file from the model bench, run tb/model_tb.sv in Icarus and write a short
reStructuredText report. The bit stream is NRZ at 1 Gb/s with 100 ps edges, scaled as the link
bench scales its pattern, and a bit is sliced at zero differential output.
"""

import argparse
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_bench as bench  # noqa: E402
from prbs import prbs15  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DEFAULT_PARAMS = ROOT / "build/signoff/readout.sim.model/spec/model/tt/readout_model.params"
REFERENCE_GAIN_DB = 26.0
BIT_PS = 1000
LEAD_PS = 2_000_000
RECORD_EVERY = 5


def prbs15_centred(length):
    """PRBS-15 from half a period in, so that the longest runs, which follow the all-ones state, fall mid-record."""
    return prbs15(16384 + length)[16384:]


def limit_runs(bits, longest):
    """The bits with a transition forced after every run of longest equal bits."""
    out, run = [], 0
    for bit in bits:
        if out and bit == out[-1]:
            run += 1
            if run >= longest:
                bit, run = 1 - bit, 0
        else:
            run = 0
        out.append(bit)
    return out


def stretch_runs(bits, longest, shortest=13):
    """The bits with every run of shortest or more equal bits stretched to longest."""
    out, run = [], []
    for bit in bits + [None]:
        if run and bit != run[0]:
            out += run if len(run) < shortest else [run[0]] * max(longest, len(run))
            run = []
        if bit is not None:
            run.append(bit)
    return out


def pattern(bits, longest):
    """PRBS bits whose longest run is longest: runs cut above it, or the longest runs stretched to it."""
    if longest <= longest_run(bits):
        return limit_runs(bits, longest)
    return stretch_runs(bits, longest)


def longest_run(bits):
    longest = run = 1
    for previous, bit in zip(bits, bits[1:]):
        run = run + 1 if bit == previous else 1
        longest = max(longest, run)
    return longest


def samples(time, vout, bits, start, delay, bit=BIT_PS * 1e-12):
    """Output at each bit's centre plus delay; bit k starts at start + k bits."""
    centres = start + (np.arange(len(bits)) + 0.5) * bit + delay
    if centres[-1] > time[-1] or centres[0] < time[0]:
        raise bench.BenchError("the record does not cover every counted bit")
    return np.interp(centres, time, vout)


def best_delay(time, vout, bits, start, bit=BIT_PS * 1e-12, steps=50):
    """Sampling delay from half a bit before the centre to 1.5 bits after it that opens the eye most.

    The opening is the least sample of the ones less the largest of the zeros.
    """
    expected = np.array(bits)
    if expected.min() == expected.max():
        raise bench.BenchError("the counted bits hold only ones or only zeros")
    best, best_opening = None, -math.inf
    for delay in np.arange(-bit / 2, 1.5 * bit, bit / steps):
        values = samples(time, vout, bits, start, delay, bit)
        opening = values[expected == 1].min() - values[expected == 0].max()
        if opening > best_opening:
            best, best_opening = float(delay), float(opening)
    return best, best_opening


def count_errors(time, vout, bits, start, delay, bit=BIT_PS * 1e-12):
    """Bits whose sample is on the wrong side of zero."""
    values = samples(time, vout, bits, start, delay, bit)
    return int(np.sum((values > 0) != (np.array(bits) == 1)))


# Runs

def compile_tb(params, seed, folder):
    binary = folder / f"{Path(params).stem}_{seed}.vvp"
    bench.compile_model(binary, Path(params).resolve(), seed, ROOT)
    return binary


def run_bits(binary, folder, name, bits, amplitude):
    """Model output for a bit stream held at its first bit through the lead-in; returns (time, vout, start)."""
    bits_file = folder / f"{name}.bits"
    bits_file.write_text("".join(map(str, bits)) + "\n")
    wave = folder / f"{name}.txt"
    stop = LEAD_PS + (len(bits) + 3) * BIT_PS
    done = subprocess.run(["vvp", "-n", str(binary), "+mode=bits", f"+bits={bits_file}", f"+wave={wave}",
                           f"+amplitude={amplitude:.6e}", f"+lead_ps={LEAD_PS}", f"+bit_ps={BIT_PS}",
                           f"+from_ps={LEAD_PS - BIT_PS}", f"+stop_ps={stop}", f"+every={RECORD_EVERY}"],
                          cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise bench.BenchError(f"the model run {name} failed, see {folder / (name + '.log')}")
    time, columns = bench.read_columns(wave, ["vout"])
    wave.unlink()
    return time, columns["vout"], LEAD_PS * 1e-12


def params_origin(path):
    """First comment line of a parameter file, which names its corner and run."""
    lines = Path(path).read_text().splitlines()
    comments = [line.lstrip("# ").strip() for line in lines if line.startswith("#")]
    if not comments:
        raise bench.BenchError(f"{path}: no comment line naming its corner and run")
    return comments[0]


def ber(params, folder, swings_mvpp, bit_count, skip, seed, workers):
    values = bench.read_params(params)
    binary = compile_tb(params, seed, folder)
    bits = prbs15_centred(bit_count)

    def one(swing):
        amplitude = bench.incident_scale(swing * 1e-3, values)
        time, vout, start = run_bits(binary, folder, f"ber_{swing:g}", bits, amplitude)
        counted = bits[skip:]
        begin = start + skip * BIT_PS * 1e-12
        delay, opening = best_delay(time, vout, counted, begin)
        return swing, count_errors(time, vout, counted, begin, delay), len(counted), delay, opening

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(one, swings_mvpp))


def eye(params, quiet, folder, runs, bit_count, skip, swing_mvpp, workers):
    """Eye opening, noise-free, for each longest run; threshold as the link row's bit checker."""
    binary = compile_tb(quiet, 1, folder)
    values = bench.read_params(params)
    amplitude = bench.incident_scale(swing_mvpp * 1e-3, values)
    source = prbs15_centred(bit_count)

    def one(longest):
        bits = pattern(source, longest)
        time, vout, start = run_bits(binary, folder, f"eye_{longest}", bits, amplitude)
        counted = bits[skip:]
        delay, opening = best_delay(time, vout, counted, start + skip * BIT_PS * 1e-12)
        return longest_run(counted), delay, opening

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(one, runs))


def eye_traces(params, folder, longest, bit_count, skip, swing_mvpp, delay):
    """Two-bit traces of the model with noise, centred on the sampling instant."""
    values = bench.read_params(params)
    binary = compile_tb(params, 1, folder)
    bits = pattern(prbs15_centred(bit_count), longest)
    time, vout, start = run_bits(binary, folder, f"eye_plot_{longest}", bits,
                                 bench.incident_scale(swing_mvpp * 1e-3, values))
    bit = BIT_PS * 1e-12
    offsets = np.linspace(-bit, bit, 81)
    traces = []
    for index in range(skip, len(bits) - 2):
        centre = start + (index + 0.5) * bit + delay
        traces.append(np.interp(centre + offsets, time, vout))
    return offsets, np.array(traces)


def plot_eye(path, offsets, traces, threshold, title):
    try:
        import matplotlib
    except ImportError:
        subprocess.run([sys.executable, "-m", "pip", "install", "--quiet", "matplotlib"], check=True)
        import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    from matplotlib.collections import LineCollection

    # an even subset of the traces, since tens of thousands of them fill the picture solid
    chosen = traces[:: max(1, len(traces) // 2000)]
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    lines = [np.column_stack([offsets * 1e12, trace * 1e3]) for trace in chosen]
    axes.add_collection(LineCollection(lines, colors="tab:blue", alpha=0.05, linewidths=0.5))
    axes.set_xlim(offsets[0] * 1e12, offsets[-1] * 1e12)
    axes.set_ylim(1.1e3 * traces.min(), 1.1e3 * traces.max())
    for level in (threshold, -threshold):
        axes.axhline(level * 1e3, color="tab:red", linewidth=0.8, linestyle="--")
    axes.axvline(0, color="gray", linewidth=0.6)
    axes.set_xlabel("time from the sampling instant (ps)")
    axes.set_ylabel("differential output (mV)")
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# Reports

def ber_report(rows, origin, command, bit_count, skip):
    lines = [
        "Model bit errors against detector swing",
        "=======================================",
        "",
        f"The model ran PRBS-15 at 1 Gb/s ({bit_count} bits, the first {skip} not counted while the",
        "input coupling settles) with its noise at a fixed seed. Each bit is sampled at the delay that",
        "opens the eye most and sliced at zero differential output.",
        "",
        f"Parameters: {origin}.",
        "",
        f"Made by ``{command}``.",
        "",
        "+-----------------+--------+---------+----------------+------------------+",
        "| Swing (mVpp)    | Errors | Counted | Bit error rate | Eye opening (mV) |",
        "+=================+========+=========+================+==================+",
    ]
    for swing, errors, counted, _, opening in rows:
        lines.append(f"| {swing:<15g} | {errors:<6d} | {counted:<7d} | {errors / counted:<14.2e} | {opening * 1e3:<16.2f} |")
        lines.append("+-----------------+--------+---------+----------------+------------------+")
    failed = [f"{swing:g}" for swing, errors, *_ in rows if errors]
    lines += ["", "A negative eye opening means that at least one bit was sliced wrong."]
    if failed:
        lines.append(f"Bits were received wrong at {', '.join(failed)} mVpp.")
    else:
        lines.append("No bit was received wrong at any swing.")
    return "\n".join(lines) + "\n"


def eye_report(rows, origin, command, swing_mvpp, threshold, longest_open, picture):
    lines = [
        "Model eye against run length",
        "============================",
        "",
        f"The model ran PRBS-15 at 1 Gb/s and {swing_mvpp:g} mVpp at the detector without noise, so that the",
        "opening is set by the input and interstage high-pass corners alone. For a longest run of 15 bits",
        "or less a transition was forced after every run of that length, and for longer ones every run",
        "of 13 bits or more was stretched to it. The opening is the least sample of the ones less",
        "the largest of the zeros at the best delay. An eye counts as open when the opening is at least",
        f"twice the link bit checker's threshold, {2 * threshold * 1e3:.1f} mV here (a quarter of the",
        "swing that 26 dB would give, on each side of the mean).",
        "",
        f"Parameters: {origin}.",
        "",
        f"Made by ``{command}``.",
        "",
        "+--------------+------------------+------------+",
        "| Longest run  | Eye opening (mV) | Open       |",
        "+==============+==================+============+",
    ]
    for longest, _, opening in rows:
        lines.append(f"| {longest:<12d} | {opening * 1e3:<16.2f} | {'yes' if opening >= 2 * threshold else 'no':<10} |")
        lines.append("+--------------+------------------+------------+")
    lines.append("")
    if longest_open is None:
        lines.append("No run length tried keeps the eye open.")
    else:
        lines.append(f"The longest run that keeps the eye open is {longest_open} bits. The picture shows that eye,")
        lines.append("with the model's noise, and the checker's thresholds as dashed lines.")
        lines += ["", f".. image:: {picture}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("record", choices=["ber", "eye"])
    parser.add_argument("--params", default=str(DEFAULT_PARAMS))
    parser.add_argument("--folder", default=str(ROOT / "build/model_records"))
    parser.add_argument("--out", required=True, help="report (.rst)")
    parser.add_argument("--picture", help="eye picture (.png)")
    parser.add_argument("--bits", type=int, default=32767)
    parser.add_argument("--skip", type=int, default=500)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--swing", type=float, default=2.0, help="detector swing for the eye, mVpp")
    parser.add_argument("--workers", type=int, default=3)
    parser.add_argument("--command", default="", help="the command to name in the report")
    args = parser.parse_args(argv)

    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    command = args.command or " ".join(["python3", "scripts/model_records.py", *(argv or sys.argv[1:])])
    try:
        origin = params_origin(args.params)
        if args.record == "ber":
            swings = [0.1, 0.15, 0.2, 0.3, 0.5, 0.7, 1.0, 2.0]
            rows = ber(args.params, folder, swings, args.bits, args.skip, args.seed, args.workers)
            for swing, errors, counted, delay, opening in rows:
                print(f"{swing:g} mVpp: {errors} errors in {counted} bits, delay {delay * 1e12:.0f} ps, "
                      f"opening {opening * 1e3:.2f} mV")
            Path(args.out).write_text(ber_report(rows, origin, command, args.bits, args.skip))
        else:
            if not args.picture:
                parser.error("the eye needs --picture")
            quiet = folder / "readout_model_quiet.params"
            values = bench.read_params(args.params)
            bench.write_params(quiet, {**values, "noise_density": 0.0}, [origin + ", without noise"])
            threshold = args.swing * 1e-3 * 10 ** (REFERENCE_GAIN_DB / 20) / 4
            runs = [2, 3, 4, 5, 6, 8, 10, 12, 15, 20, 24, 28, 32]
            rows = eye(args.params, quiet, folder, runs, args.bits, args.skip, args.swing, args.workers)
            for longest, delay, opening in rows:
                print(f"longest run {longest}: opening {opening * 1e3:.2f} mV at {delay * 1e12:.0f} ps")
            open_runs = [longest for longest, _, opening in rows if opening >= 2 * threshold]
            longest_open = max(open_runs) if open_runs else None
            picture = Path(args.picture)
            if longest_open is not None:
                delay = next(delay for longest, delay, _ in rows if longest == longest_open)
                offsets, traces = eye_traces(args.params, folder, longest_open, args.bits, args.skip, args.swing, delay)
                corner = origin.split(" at ")[1].split(",")[0] if " at " in origin else "unknown corner"
                plot_eye(picture, offsets, traces, threshold,
                         f"Model at {corner}, runs up to {longest_open} bits, {args.swing:g} mVpp at the detector")
            Path(args.out).write_text(eye_report(rows, origin, command, args.swing, threshold, longest_open,
                                                 picture.name))
    except (bench.BenchError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
