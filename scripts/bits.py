"""Bit checker for the link and wake benches.

Each window is a PRBS-7 stream that starts at START_NS, with LEAD bits of lead-in
and COUNT counted bits after them. The deck writes its windows to a file, one
'window START_NS LEAD COUNT' line each. The chain's latency is found once, as the delay
in [-half a bit, max-delay) that best correlates the output with the counted bits. A counted
bit is decided at zero differential output, as a slicer would: it is wrong when the output
at the middle of its bit time is not beyond a quarter of the swing that 26 dB would give,
on the correct side of zero, or when ready is low there. The mean of the counted samples
is printed but decides nothing."""

import argparse
import sys

import numpy as np

sys.path.insert(0, __file__.rsplit("/", 1)[0])
import prbs  # noqa: E402
import waveform  # noqa: E402

REFERENCE_GAIN_DB = 26.0


def parse_window(text):
    try:
        start, lead, count = text.split(":")
        window = float(start), int(lead), int(count)
    except ValueError:
        raise argparse.ArgumentTypeError(f"window '{text}' is not START_NS:LEAD:COUNT") from None
    if window[1] < 0 or window[2] <= 0:
        raise argparse.ArgumentTypeError(f"window '{text}' needs LEAD >= 0 and COUNT > 0")
    return window


def read_windows(path):
    """Windows from the deck's window file."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise waveform.WaveError(f"{path}: cannot read the windows ({error.strerror})") from error
    windows = []
    for words in lines:
        if len(words) != 4 or words[0] != "window":
            raise waveform.WaveError(f"{path}: '{' '.join(words)}' is not 'window START_NS LEAD COUNT'")
        try:
            windows.append(parse_window(":".join(words[1:])))
        except argparse.ArgumentTypeError as error:
            raise waveform.WaveError(f"{path}: {error}") from None
    if not windows:
        raise waveform.WaveError(f"{path}: no window")
    return windows


def source_swing(time_ns, vin, windows, bit_ns):
    """Peak-to-peak swing of the detector voltage in each window, ones less zeros at the bit centres."""
    swings = []
    for window in windows:
        centres, expected = counted_bits([window], bit_ns)
        samples = np.interp(centres, time_ns, vin)
        swings.append(float(samples[expected == 1].mean() - samples[expected == 0].mean()))
    return swings


def counted_bits(windows, bit_ns):
    """(bit centre at the source in ns, expected bit) for every counted bit."""
    centres, expected = [], []
    for start, lead, count in windows:
        bits = prbs.prbs7(lead + count)
        for index in range(lead, lead + count):
            centres.append(start + (index + 0.5) * bit_ns)
            expected.append(bits[index])
    return np.array(centres), np.array(expected)


def margin(vin_pp):
    """A quarter of the output swing that 26 dB would give for vin_pp at the detector."""
    return vin_pp * 10 ** (REFERENCE_GAIN_DB / 20.0) / 4.0


def latency(time_ns, vout, centres, expected, bit_ns, max_delay_ns):
    """Delay from the source's bit centres to the output's, by correlation with the expected bits."""
    if centres.max() + max_delay_ns > time_ns[-1]:
        raise waveform.WaveError(f"the waveform ends at {time_ns[-1]:.2f} ns, before the last counted bit")
    signs = 2.0 * expected - 1.0
    delays = np.arange(-bit_ns / 2, max_delay_ns, bit_ns / 50.0)
    scores = np.array([np.dot(np.interp(centres + delay, time_ns, vout), signs - signs.mean()) for delay in delays])

    # Middle of the delays within 5% of the best, so that a flat-topped eye is
    # sampled at its centre
    best = int(np.argmax(scores))
    near = scores >= scores[best] - 0.05 * abs(scores[best])
    first, last = best, best
    while first > 0 and near[first - 1]:
        first -= 1
    while last < len(delays) - 1 and near[last + 1]:
        last += 1
    return 0.5 * (delays[first] + delays[last])


def wrong_bits(samples, expected, threshold):
    """True for every sample that is not beyond the threshold on its bit's side of zero."""
    return np.where(expected == 1, samples <= threshold, samples >= -threshold)


def check(time_ns, vout, centres, expected, vin_pp, bit_ns, max_delay_ns, ready=None, ready_high=None):
    """Return (errors, delay_ns, mean, threshold) for the counted bits."""
    delay = latency(time_ns, vout, centres, expected, bit_ns, max_delay_ns)
    samples = np.interp(centres + delay, time_ns, vout)
    threshold = margin(vin_pp)
    wrong = wrong_bits(samples, expected, threshold)
    if ready is not None:
        wrong |= np.interp(centres + delay, time_ns, ready) < ready_high
    return int(wrong.sum()), delay, samples.mean(), threshold


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("wave", help="wrdata file with the columns named by --out and --ready")
    parser.add_argument("--out", default="vout", help="differential output column")
    parser.add_argument("--ready", help="ready column, a counted bit is wrong while it is low")
    parser.add_argument("--ready-high", type=float, default=0.9, help="ready level taken as high, V")
    parser.add_argument("--window", type=parse_window, action="append", metavar="START_NS:LEAD:COUNT")
    parser.add_argument("--windows", help="the deck's window file, instead of --window")
    parser.add_argument("--vin-pp", type=float, required=True, help="open-circuit detector swing, V peak to peak")
    parser.add_argument("--vin", help="detector voltage column, whose swing must be --vin-pp within --vin-tolerance")
    parser.add_argument("--vin-tolerance", type=float, default=0.05)
    parser.add_argument("--bit-ns", type=float, default=1.0)
    parser.add_argument("--max-delay-ns", type=float, default=2.0)
    parser.add_argument("--name", default="errors")
    args = parser.parse_args(argv)

    if bool(args.window) == bool(args.windows):
        parser.error("give either --window or --windows")
    columns = [args.out] + ([args.ready] if args.ready else []) + ([args.vin] if args.vin else [])
    try:
        windows = args.window or read_windows(args.windows)
        time, vectors = waveform.read(args.wave, columns)
        if args.vin:
            swings = source_swing(time * 1e9, vectors[args.vin], windows, args.bit_ns)
            for index, swing in enumerate(swings):
                print(f"{args.name}_window{index}_vin_mvpp = {swing * 1e3:.4f}")
            off = [swing for swing in swings if abs(swing / args.vin_pp - 1) > args.vin_tolerance]
            if off:
                raise waveform.WaveError(f"the detector swing is {off[0] * 1e3:.4f} mVpp, not {args.vin_pp * 1e3:g} mVpp")
        centres, expected = counted_bits(windows, args.bit_ns)
        errors, delay, mean, threshold = check(
            time * 1e9, vectors[args.out], centres, expected, args.vin_pp, args.bit_ns, args.max_delay_ns,
            vectors.get(args.ready), args.ready_high)
    except waveform.WaveError as error:
        waveform.fail(str(error))
    print(f"{args.name}_counted = {len(centres)}")
    print(f"{args.name}_delay_ns = {delay:.3f}")
    print(f"{args.name}_threshold_mv = {threshold * 1e3:.3f}")
    print(f"{args.name}_mean_mv = {mean * 1e3:.3f}")
    print(f"{args.name} = {errors}")


if __name__ == "__main__":
    main()
