"""PRBS bit patterns and the burst subcircuit that the bit-stream benches include."""

import argparse
import random
import sys


def prbs(length, order, seed):
    """Bits of x^order + x^(order - 1) + 1 from a nonzero seed, first bit first."""
    mask = (1 << order) - 1
    state = seed & mask
    if state == 0:
        raise ValueError(f"a PRBS-{order} seed must be nonzero")
    bits = []
    for _ in range(length):
        new = ((state >> (order - 1)) ^ (state >> (order - 2))) & 1
        bits.append(state >> (order - 1) & 1)
        state = ((state << 1) | new) & mask
    return bits


def prbs7(length, seed=0x7F):
    return prbs(length, 7, seed)


def prbs15(length, seed=0x7FFF):
    return prbs(length, 15, seed)


def nrz_points(levels, start_ns, bit_ns, edge_ns, rest):
    """(time_ns, level) corners of NRZ levels from start_ns, resting at rest before and after them."""
    points = [(start_ns, rest)]
    level = rest
    for index, target in enumerate(levels):
        begin = start_ns + index * bit_ns
        if target != level:
            points.append((begin + edge_ns, target))
            level = target
        points.append((begin + bit_ns, level))
    points.append((points[-1][0] + edge_ns, rest))
    return points


def pwl_points(bits, starts_ns, bit_ns, edge_ns):
    """(time_ns, level) corners of +-0.5 NRZ bursts that rest at the pattern's mean before, between and after them."""
    mean = sum(bit - 0.5 for bit in bits) / len(bits)
    points = [] if starts_ns and starts_ns[0] == 0 else [(0.0, mean)]
    for start_ns in starts_ns:
        if points and start_ns < points[-1][0] + edge_ns:
            raise ValueError(f"a burst at {start_ns} ns overlaps the one before")
        points += nrz_points([bit - 0.5 for bit in bits], start_ns, bit_ns, edge_ns, mean)
    return points


def segment_levels(segments, seed=0x7F):
    """Levels of one PRBS-7 stream cut into (count, low, high) segments, one level a bit."""
    bits = prbs7(sum(count for count, _, _ in segments), seed)
    levels, first = [], 0
    for count, low, high in segments:
        levels += [high if bit else low for bit in bits[first:first + count]]
        first += count
    return levels


def shuffled_levels(count, ones, low, high, seed):
    """count levels with round(count * ones) of them high, in an order fixed by seed."""
    if count <= 0 or not 0 <= ones <= 1:
        raise ValueError(f"{count} bits with a ones fraction of {ones} is not a pattern")
    bits = [1] * round(count * ones) + [0] * (count - round(count * ones))
    random.Random(seed).shuffle(bits)
    return [high if bit else low for bit in bits]


def parse_shuffled(text):
    try:
        count, ones, low, high = text.split(":")
        shuffled = int(count), float(ones), float(low), float(high)
    except ValueError:
        raise argparse.ArgumentTypeError(f"pattern '{text}' is not COUNT:ONES:LOW:HIGH") from None
    if shuffled[0] <= 0 or not 0 <= shuffled[1] <= 1:
        raise argparse.ArgumentTypeError(f"pattern '{text}' needs COUNT > 0 and 0 <= ONES <= 1")
    return shuffled


def parse_segment(text):
    try:
        count, low, high = text.split(":")
        segment = int(count), float(low), float(high)
    except ValueError:
        raise argparse.ArgumentTypeError(f"segment '{text}' is not COUNT:LOW:HIGH") from None
    if segment[0] <= 0:
        raise argparse.ArgumentTypeError(f"segment '{text}' needs COUNT > 0")
    return segment


def burst_subckt(name, points):
    """A subcircuit whose source plays the points from its parameter start on."""
    lines = [f".subckt {name} out ref start=0", "vpattern out ref pwl("]
    lines += [f"+ {time:.4f}n {level:+.6f}" for time, level in points]
    lines.append("+ ) td={start}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="write a PRBS-7 burst subcircuit for an ngspice deck")
    parser.add_argument("--name", default="prbs7_burst")
    parser.add_argument("--bits", type=int, default=381)
    parser.add_argument("--segment", type=parse_segment, action="append", metavar="COUNT:LOW:HIGH",
                        help="instead of --bits, one PRBS-7 stream cut into segments with their own levels, resting at 0")
    parser.add_argument("--shuffled", type=parse_shuffled, metavar="COUNT:ONES:LOW:HIGH",
                        help="instead of PRBS-7, COUNT bits with a fraction ONES of them high in a seeded order, resting at 0")
    parser.add_argument("--seed", type=int, default=1, help="order of the --shuffled bits")
    parser.add_argument("--bit-ns", type=float, default=1.0)
    parser.add_argument("--edge-ns", type=float, default=0.1)
    args = parser.parse_args(argv)

    if args.shuffled:
        points = nrz_points(shuffled_levels(*args.shuffled, args.seed), 0.0, args.bit_ns, args.edge_ns, 0.0)
    elif args.segment:
        points = nrz_points(segment_levels(args.segment), 0.0, args.bit_ns, args.edge_ns, 0.0)
    else:
        points = pwl_points(prbs7(args.bits), [0.0], args.bit_ns, args.edge_ns)
    sys.stdout.write(f"* Generated by scripts/prbs.py {' '.join(argv if argv is not None else sys.argv[1:])}\n")
    sys.stdout.write(burst_subckt(args.name, points))


if __name__ == "__main__":
    main()
