"""Settling time of the supply current after each start of the bias.

A start is the moment the supply ramp reaches 99% of its final value, or a
rising edge of en after that. Each start's window ends at the next falling edge
of en, or at the end of the run. The window's final value is the mean of its
last 5%, and the bias has settled once the current stays within the tolerance
of that value. No time is printed when a final current is below the least
plausible one.
"""

import argparse
import sys

import numpy as np

sys.path.insert(0, __file__.rsplit("/", 1)[0])
import waveform  # noqa: E402


def settle_time(time, current, begin, end, tolerance):
    """(settling time from begin, final value) of |current| over [begin, end)."""
    inside = (time >= begin) & (time < end)
    if inside.sum() < 20:
        raise waveform.WaveError(f"fewer than 20 samples between {begin * 1e6:.3f} and {end * 1e6:.3f} us")
    t, value = time[inside], np.abs(current[inside])
    final = value[t >= end - 0.05 * (end - begin)].mean()
    outside = np.nonzero(np.abs(value - final) > tolerance * final)[0]
    if outside.size == 0:
        return 0.0, final
    last = outside[-1]
    if last == t.size - 1:
        return end - begin, final
    return t[last + 1] - begin, final


def windows(time, supply, enable):
    """[(begin, end)] from the supply ramp and the edges of en."""
    full = supply[-1]
    if full <= 0:
        raise waveform.WaveError("the supply never rises")
    ramp_end = time[np.argmax(supply >= 0.99 * full)]
    high = enable > 0.5 * full
    rises = time[1:][high[1:] & ~high[:-1]]
    falls = time[1:][~high[1:] & high[:-1]]
    starts = [ramp_end] + [rise for rise in rises if rise > ramp_end]
    result = []
    for begin in starts:
        later = falls[falls > begin]
        result.append((begin, later[0] if later.size else time[-1]))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("wave")
    parser.add_argument("--current", default="isupply")
    parser.add_argument("--supply", default="vsupply")
    parser.add_argument("--enable", default="enable")
    parser.add_argument("--tolerance", type=float, default=0.02)
    parser.add_argument("--min-final-ma", type=float, required=True, help="least plausible settled current")
    args = parser.parse_args(argv)

    try:
        time, vectors = waveform.read(args.wave, [args.current, args.supply, args.enable])
        spans = windows(time, vectors[args.supply], vectors[args.enable])
        results = [settle_time(time, vectors[args.current], begin, end, args.tolerance) for begin, end in spans]
    except waveform.WaveError as error:
        waveform.fail(str(error))

    for (begin, end), (settle, final) in zip(spans, results):
        print(f"start at {begin * 1e6:.4f} us: settled in {settle * 1e6:.4f} us at {final * 1e3:.3f} mA")
    low = [final for _, final in results if final * 1e3 < args.min_final_ma]
    if low:
        print(f"no settling time: a final supply current of {min(low) * 1e3:.3f} mA is below {args.min_final_ma} mA, "
              "so the bias did not start")
        return
    print(f"settle_us = {max(settle for settle, _ in results) * 1e6:.4f}")


if __name__ == "__main__":
    main()
