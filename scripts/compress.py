"""Output 1 dB compression from a stepped-amplitude tone.

The input steps through amplitudes of equal duration. At each step the
fundamental of the input and of the output is fitted over whole cycles after
a settling time, and the output level where the gain has fallen 1 dB below
that of the first (smallest) step is interpolated between steps.
"""

import argparse
import sys

import numpy as np

sys.path.insert(0, __file__.rsplit("/", 1)[0])
import waveform  # noqa: E402


def fit(time, values, freq):
    """Amplitude and mean of the tone at freq, by least squares over the given samples."""
    omega = 2 * np.pi * freq
    basis = np.column_stack([np.sin(omega * time), np.cos(omega * time), np.ones_like(time)])
    (sine, cosine, mean), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return float(np.hypot(sine, cosine)), float(mean)


def steps(time, vin, vout, freq, first_ns, step_ns, count, settle_cycles):
    """(input amplitude, output amplitude, output mean) for each step."""
    period = 1.0 / freq
    if time[-1] < (first_ns + count * step_ns) * 1e-9 - period:
        raise waveform.WaveError(f"the waveform ends at {time[-1] * 1e9:.1f} ns, before the last step")
    result = []
    for index in range(count):
        begin = (first_ns + index * step_ns) * 1e-9 + settle_cycles * period
        cycles = int(((first_ns + (index + 1) * step_ns) * 1e-9 - begin) / period)
        if cycles < 2:
            raise waveform.WaveError("fewer than two whole cycles per step after settling")
        grid = begin + np.linspace(0.0, cycles * period, 64 * cycles, endpoint=False)
        ain, _ = fit(grid, np.interp(grid, time, vin), freq)
        aout, mean = fit(grid, np.interp(grid, time, vout), freq)
        result.append((ain, aout, mean))
    return result


def one_db_point(levels):
    """Output peak-to-peak where the gain is 1 dB below the first step's, or None if never."""
    gains = [20 * np.log10(aout / ain) for ain, aout, _ in levels]
    target = gains[0] - 1.0
    for index in range(1, len(levels)):
        if gains[index] <= target:
            low, high = gains[index - 1], gains[index]
            share = (low - target) / (low - high)
            out_low, out_high = np.log(levels[index - 1][1]), np.log(levels[index][1])
            return 2 * float(np.exp(out_low + share * (out_high - out_low)))
    return None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("wave")
    parser.add_argument("--vin", default="vin")
    parser.add_argument("--out", default="vout")
    parser.add_argument("--freq", type=float, default=200e6)
    parser.add_argument("--first-ns", type=float, required=True, help="start of the first step")
    parser.add_argument("--step-ns", type=float, required=True)
    parser.add_argument("--steps", type=int, required=True)
    parser.add_argument("--settle-cycles", type=int, default=4)
    args = parser.parse_args(argv)

    try:
        time, vectors = waveform.read(args.wave, [args.vin, args.out])
        levels = steps(time, vectors[args.vin], vectors[args.out], args.freq, args.first_ns, args.step_ns,
                       args.steps, args.settle_cycles)
    except waveform.WaveError as error:
        waveform.fail(str(error))
    if min(ain for ain, _, _ in levels) <= 0:
        waveform.fail("an input step has no tone")

    for index, (ain, aout, mean) in enumerate(levels):
        print(f"step{index}: in {2e3 * ain:.3f} mVpp, out {2e3 * aout:.2f} mVppd, gain {20 * np.log10(aout / ain):.3f} dB, "
              f"offset {1e3 * mean:.2f} mV")
    print(f"out_offset_mv = {1e3 * levels[0][2]:.3f}")
    point = one_db_point(levels)
    if point is None:
        waveform.fail("the gain never fell by 1 dB within the sweep")
    print(f"op1db_mvppd = {1e3 * point:.2f}")


if __name__ == "__main__":
    main()
