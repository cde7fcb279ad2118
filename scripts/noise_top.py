"""The largest noise contributors of a .noise run, referred to the detector.

Reads the 'onoise_DEVICE = value' and 'onoise.DEVICE = value' lines that
ngspice prints with noisedetail (a device's parts follow its name after _ or .),
and the 'voc_gain value' line that the noise bench appends, and lists the
devices by their input-referred density in nV/rtHz.
"""

import argparse
import re
import sys

sys.path.insert(0, __file__.rsplit("/", 1)[0])
import waveform  # noqa: E402

LINE = re.compile(r"^\s*onoise[_.](\S+)\s*=\s*(\S+)\s*$")


def contributions(text):
    """({device: output density in V/rtHz}, gain) from the detail file."""
    found, gain = {}, None
    for line in text.splitlines():
        if line.startswith("voc_gain"):
            try:
                gain = float(line.split()[1])
            except (IndexError, ValueError):
                raise waveform.WaveError(f"garbled gain line '{line.strip()}'") from None
            continue
        match = LINE.match(line)
        if not match or match[1] == "spectrum":
            continue
        name = match[1]
        try:
            found[name] = float(match[2])
        except ValueError:
            raise waveform.WaveError(f"garbled noise line '{line.strip()}'") from None
    if not found:
        raise waveform.WaveError("no per-device noise lines")

    # A device's parts (thermal, flicker, gate current) are listed under its own name
    found = {name: value for name, value in found.items()
             if not any(name.startswith(other + "_") or name.startswith(other + ".") for other in found if other != name)}
    if gain is None or gain <= 0:
        raise waveform.WaveError("no positive voc_gain line")
    return found, gain


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("detail")
    parser.add_argument("--top", type=int, default=12)
    args = parser.parse_args(argv)
    try:
        with open(args.detail) as handle:
            found, gain = contributions(handle.read())
    except OSError as error:
        waveform.fail(f"{args.detail}: cannot read ({error.strerror})")
    except waveform.WaveError as error:
        waveform.fail(f"{args.detail}: {error}")

    total = sum(value ** 2 for value in found.values())
    print(f"largest contributors at 100 MHz, input-referred (total {1e9 * total ** 0.5 / gain:.3f} nV/rtHz):")
    for name, value in sorted(found.items(), key=lambda item: -item[1])[:args.top]:
        print(f"  {name:48s} {1e9 * value / gain:7.3f} nV/rtHz  {100 * value ** 2 / total:5.1f} %")


if __name__ == "__main__":
    main()
