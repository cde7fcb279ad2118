"""Bit checker for the link and wake benches.

Each window is a PRBS-7 stream that starts at START_NS, with LEAD bits of lead-in
and COUNT counted bits after them. The chain's latency is found once, as the delay
in [-half a bit, max-delay) that best correlates the output with the counted bits. A counted
bit is wrong when the output at the middle of its bit time is not beyond a quarter
of the swing that 26 dB would give, on the correct side of the mean of the counted
samples, or when ready is low there.
"""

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


def counted_bits(windows, bit_ns):
    """(bit centre at the source in ns, expected bit) for every counted bit."""
    centres, expected = [], []
    for start, lead, count in windows:
        bits = prbs.prbs7(lead + count)
        for index in range(lead, lead + count):
            centres.append(start + (index + 0.5) * bit_ns)
            expected.append(bits[index])
    return np.array(centres), np.array(expected)


def check(time_ns, vout, centres, expected, vin_pp, bit_ns, max_delay_ns, ready=None, ready_high=None):
    """Return (errors, delay_ns, mean, threshold) for the counted bits."""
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
    delay = 0.5 * (delays[first] + delays[last])

    samples = np.interp(centres + delay, time_ns, vout)
    mean = samples.mean()
    threshold = vin_pp * 10 ** (REFERENCE_GAIN_DB / 20.0) / 4.0
    wrong = np.where(expected == 1, samples - mean <= threshold, mean - samples <= threshold)
    if ready is not None:
        wrong |= np.interp(centres + delay, time_ns, ready) < ready_high
    return int(wrong.sum()), delay, mean, threshold


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("wave", help="wrdata file with the columns named by --out and --ready")
    parser.add_argument("--out", default="vout", help="differential output column")
    parser.add_argument("--ready", help="ready column, a counted bit is wrong while it is low")
    parser.add_argument("--ready-high", type=float, default=0.9, help="ready level taken as high, V")
    parser.add_argument("--window", type=parse_window, action="append", required=True, metavar="START_NS:LEAD:COUNT")
    parser.add_argument("--vin-pp", type=float, required=True, help="open-circuit detector swing, V peak to peak")
    parser.add_argument("--bit-ns", type=float, default=1.0)
    parser.add_argument("--max-delay-ns", type=float, default=2.0)
    parser.add_argument("--name", default="errors")
    args = parser.parse_args(argv)

    columns = [args.out] + ([args.ready] if args.ready else [])
    try:
        time, vectors = waveform.read(args.wave, columns)
        centres, expected = counted_bits(args.window, args.bit_ns)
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
