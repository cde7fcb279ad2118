"""Recovery of the chain from a strong burst, for the burst bench.

The deck writes one 'window START_NS LEAD COUNT' line: a PRBS-7 stream from START_NS whose
LEAD first bits are the burst and whose COUNT next bits are the data. Each data bit is
decided at zero with the margin of scripts/bits.py, and recovery_ns is the time from the
burst's end to the end of the last wrong data bit, both at the source.
"""

import argparse
import sys

import numpy as np

sys.path.insert(0, __file__.rsplit("/", 1)[0])
import bits  # noqa: E402
import waveform  # noqa: E402


def recovery(time_ns, vout, window, vin_pp, bit_ns, max_delay_ns, clean_bits):
    """Return (recovery_ns, wrong bits, delay_ns, mean, threshold) for the data bits of one window."""
    start, lead, count = window
    if count < clean_bits:
        raise waveform.WaveError(f"{count} data bits, fewer than the {clean_bits} that must end the record clean")
    centres, expected = bits.counted_bits([window], bit_ns)

    # Latency from the clean end of the record, because the recovery's
    # baseline swing would pull a correlation over every bit
    delay = bits.latency(time_ns, vout, centres[-clean_bits:], expected[-clean_bits:], bit_ns, max_delay_ns)
    samples = np.interp(centres + delay, time_ns, vout)
    threshold = bits.margin(vin_pp)
    wrong = bits.wrong_bits(samples, expected, threshold)
    if wrong[-clean_bits:].any():
        late = int(np.flatnonzero(wrong)[-1])
        raise waveform.WaveError(f"data bit {late} of {count} is still wrong, within the last {clean_bits}, "
                                 "so the record does not show the recovery")
    last = np.flatnonzero(wrong)
    time = (last[-1] + 1) * bit_ns if len(last) else 0.0
    return float(time), int(wrong.sum()), delay, samples.mean(), threshold


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("wave", help="wrdata file with the columns named by --out and --vin")
    parser.add_argument("--windows", required=True, help="the deck's window file, one window")
    parser.add_argument("--out", default="vout", help="differential output column")
    parser.add_argument("--vin", default="voc", help="detector open-circuit voltage column")
    parser.add_argument("--vin-pp", type=float, required=True, help="swing of the data at the detector, V peak to peak")
    parser.add_argument("--burst-pp", type=float, required=True, help="swing of the burst at the detector, V peak to peak")
    parser.add_argument("--vin-tolerance", type=float, default=0.05)
    parser.add_argument("--clean-bits", type=int, default=127, help="data bits at the end of the record that must all be right")
    parser.add_argument("--bit-ns", type=float, default=1.0)
    parser.add_argument("--max-delay-ns", type=float, default=2.0)
    args = parser.parse_args(argv)

    try:
        windows = bits.read_windows(args.windows)
        if len(windows) != 1:
            raise waveform.WaveError(f"{args.windows}: {len(windows)} windows, not one")
        window = windows[0]
        start, lead, count = window
        if lead == 0:
            raise waveform.WaveError(f"{args.windows}: the window has no burst bits")
        time, vectors = waveform.read(args.wave, [args.out, args.vin])
        time_ns = time * 1e9

        # Burst and data swings at the detector
        burst_swing, = bits.source_swing(time_ns, vectors[args.vin], [(start, 0, lead)], args.bit_ns)
        data_swing, = bits.source_swing(time_ns, vectors[args.vin], [window], args.bit_ns)
        print(f"burst_vin_mvpp = {burst_swing * 1e3:.4f}")
        print(f"data_vin_mvpp = {data_swing * 1e3:.4f}")
        for name, swing, wanted in (("burst", burst_swing, args.burst_pp), ("data", data_swing, args.vin_pp)):
            if abs(swing / wanted - 1) > args.vin_tolerance:
                raise waveform.WaveError(f"the {name} swing is {swing * 1e3:.4f} mVpp, not {wanted * 1e3:g} mVpp")

        time_taken, wrong, delay, mean, threshold = recovery(
            time_ns, vectors[args.out], window, args.vin_pp, args.bit_ns, args.max_delay_ns, args.clean_bits)
    except waveform.WaveError as error:
        waveform.fail(str(error))
    print(f"data_bits = {count}")
    print(f"wrong_bits = {wrong}")
    print(f"delay_ns = {delay:.3f}")
    print(f"threshold_mv = {threshold * 1e3:.3f}")
    print(f"mean_mv = {mean * 1e3:.3f}")
    print(f"recovery_ns = {time_taken:g}")


if __name__ == "__main__":
    main()
