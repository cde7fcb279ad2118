"""Noise at 100 MHz with the low-threshold devices' flicker fit changed, written as doc/noise_sensitivity.rst."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, __file__.rsplit("/", 1)[0])
import waveform  # noqa: E402

LOW = "sky130_fd_pr__nfet_01v8_lvt"
REGULAR = "sky130_fd_pr__nfet_01v8"
FLICKER = ("noia", "noib", "noic", "em", "ef", "lintnoi")
SCALED = ("noia", "noib", "noic")
LIMIT_NV = 3.5
NUMBER = r"[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?"


def subckt_span(text, name):
    """(start, end) of one subcircuit's text in a model file."""
    start = re.compile(rf"^\.subckt\s+{name}\s", re.M).search(text)
    end = start and re.compile(rf"^\.ends\s+{name}\s*$", re.M).search(text, start.end())
    if not end:
        raise waveform.WaveError(f"no subcircuit {name} in the model file")
    return start.start(), end.end()


def parameter(name):
    return re.compile(rf"(?<![\w.])({name}\s*=\s*)({NUMBER})(?![\w.])", re.I)


def flicker_fit(text, name):
    """The flicker parameters of a device's model cards, which must be the same in every bin."""
    start, end = subckt_span(text, name)
    body = text[start:end]
    cards = len(re.findall(r"^\.model\s", body, re.M))
    fit = {}
    for key in FLICKER:
        values = {float(match[2]) for match in parameter(key).finditer(body)}
        found = len(parameter(key).findall(body))
        if found != cards or len(values) != 1:
            raise waveform.WaveError(f"{name}: {key} is given {found} times over {cards} model cards, "
                                     f"with {len(values)} values")
        fit[key] = values.pop()
    return fit, cards


def with_fit(text, name, fit):
    """The model file with the named device's flicker parameters replaced in every bin."""
    start, end = subckt_span(text, name)
    body = text[start:end]
    for key, value in fit.items():
        body = parameter(key).sub(lambda match: f"{match[1]}{value:.6g}", body)
    return text[:start] + body + text[end:]


def one_over_f(fit, hertz):
    """The same fit with ef = 1, scaled so that its density at hertz is unchanged."""
    scale = hertz ** (1.0 - fit["ef"])
    changed = dict(fit, ef=1.0)
    for key in SCALED:
        changed[key] = fit[key] * scale
    return changed


def noise_figures(folder):
    """(vn_nv, low-threshold flicker in nV/rtHz, frequency) of one noise run, both referred to the detector."""
    log = (folder / "run.log").read_text() if (folder / "run.log").is_file() else ""
    found = re.findall(rf"^vn_nv = ({NUMBER})\s*$", log, re.M)
    if len(found) != 1:
        raise waveform.WaveError(f"{folder}: no single vn_nv line in run.log")
    try:
        detail = (folder / "noise_detail.txt").read_text()
    except OSError as error:
        raise waveform.WaveError(f"{folder}: cannot read noise_detail.txt ({error.strerror})") from None
    gain = re.search(rf"^voc_gain ({NUMBER})\s*$", detail, re.M)
    frequency = re.search(rf"^frequency = ({NUMBER})\s*$", detail, re.M)
    flicker = [float(value) for value in
               re.findall(rf"^onoise\.m\.\S+\.m{LOW}\.1overf = ({NUMBER})\s*$", detail, re.M)]
    if not gain or float(gain[1]) <= 0 or not frequency or not flicker:
        raise waveform.WaveError(f"{folder}: noise_detail.txt has no gain, frequency or low-threshold flicker lines")
    flicker_nv = math.sqrt(sum(value * value for value in flicker)) / float(gain[1]) * 1e9
    return float(found[0]), flicker_nv, float(frequency[1])


def kit_models(run_deck):
    """The one models_fet.spice that a signoff run deck includes."""
    found = re.findall(r"^\.include\s+(\S*/models_fet\.spice)\s*$", run_deck, re.M)
    if len(found) != 1:
        raise waveform.WaveError("the run deck does not include exactly one models_fet.spice")
    return found[0]


def prepare(source, folder, models_text):
    """A scratch copy of a signoff run in folder, with its own models_fet.spice."""
    deck = (source / "run.sp").read_text()
    kit = kit_models(deck)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "models_fet.spice").write_text(models_text)
    deck = deck.replace(f".include {kit}\n", f".include {(folder / 'models_fet.spice').resolve()}\n")
    (folder / "run.sp").write_text(deck)
    shutil.copy(source / "cells.spice", folder / "cells.spice")


def start_up_folder(source):
    """The folder of the ngspice start-up file that the signoff run used."""
    folder = source.resolve().parents[2] / "spice"
    if not (folder / ".spiceinit").is_file():
        raise waveform.WaveError(f"{source}: no ngspice start-up file in {folder}")
    return folder


def simulate(folder, start_up):
    # The signoff run's own start-up file, so that thread count and compatibility
    # mode are those of the kit's case
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(start_up))
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              env=environment, timeout=1800)
    if done.returncode != 0:
        raise waveform.WaveError(f"{folder}: ngspice exited with {done.returncode}")


def document(results, fits, hertz, runs, commit, command):
    low, regular = fits
    corners = [corner for corner, _ in runs]
    names = {"kit": "Kit's fit", "one_over_f": f"1/f from {hertz / 1e3:g} kHz", "regular": "nfet_01v8 fit"}
    lines = [
        f".. Written by '{command}' (scripts/noise_sensitivity.py) at commit {commit}",
        "",
        "Noise sensitivity to the low-threshold flicker fit",
        "==================================================",
        "",
        "The ft doubler, the gain-stage pairs and the buffer followers are nfet_01v8_lvt, and the",
        f"noise row at 100 MHz rests on the kit's flicker fit for that device (ef = {low['ef']:g},",
        f"noia = {low['noia']:.3g}), which is extrapolated four to five decades from where it was",
        "measured. We reran the noise bench with every nfet_01v8_lvt given another fit:",
        "",
        "- the kit's fit, as the sign-off runs it;",
        f"- 1/f from {hertz / 1e3:g} kHz: ef = 1, with noia, noib and noic scaled so that the density at",
        f"  {hertz / 1e3:g} kHz is the kit's, which gives {(1e8 / hertz) ** (low['ef'] - 1):.1f} times the kit's"
        " flicker power at 100 MHz;",
        "- the nfet_01v8 fit: noia, noib, noic, em, ef and lintnoi of the regular-threshold device",
        f"  ({regular['noia']:.3g}, {regular['noib']:g}, {regular['noic']:g}, {regular['em']:.3g},"
        f" {regular['ef']:g} and {regular['lintnoi']:g}), which has the same oxide.",
        "",
        "The table gives the input-referred noise at 100 MHz and, in parentheses, the part of it",
        "that the low-threshold devices' flicker noise makes, both in nV/rtHz at the detector's",
        "open-circuit voltage.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Flicker fit",
    ]
    lines += [f"     - {corner}" for corner in corners]
    for case in ("kit", "one_over_f", "regular"):
        lines.append(f"   * - {names[case]}")
        for corner in corners:
            vn, flicker, _ = results[corner, case]
            lines.append(f"     - {vn:.3f} ({flicker:.3f})")

    # Flicker power that the worst corner's margin takes, as a multiple of the kit's
    worst = max(corners, key=lambda corner: results[corner, "kit"][0])
    kit, kit_flicker, _ = results[worst, "kit"]
    margin = LIMIT_NV ** 2 - kit ** 2
    extrapolated = results[worst, "one_over_f"][0]
    regular_vn = results[worst, "regular"][0]
    lines += [""]
    if margin > 0:
        lines.append(f"At {worst} the margin to the specification's {LIMIT_NV:g} nV/rtHz is {margin:.2f} nV^2/Hz, which"
                     f" takes low-threshold flicker power up to {1 + margin / kit_flicker ** 2:.0f} times the kit's fit"
                     f" at 100 MHz.")
    else:
        lines.append(f"At {worst} the row is missed with the kit's fit ({kit:.2f} nV/rtHz against {LIMIT_NV:g}).")
    verdict = "still holds" if extrapolated <= LIMIT_NV else "is missed"
    lines.append(f"With a plain 1/f extrapolation the row {verdict} there ({extrapolated:.2f} nV/rtHz), while the"
                 f" regular-threshold fit gives {regular_vn:.2f} nV/rtHz" + (", over the limit." if regular_vn > LIMIT_NV else "."))
    lines += [
        "",
        "How it was run",
        "--------------",
        "",
        "The kit's case is the noise bench as the sign-off runs it, with the ft doubler and the gain",
        "stage from their extracted layouts and the other blocks as schematics:",
        "",
    ]
    lines += [f"- ``{run_command(corner, source)}``" for corner, source in runs]
    lines += [
        "",
        "The other two cases rerun each of those netlists in ngspice with the same start-up file,",
        "with the kit's models_fet.spice replaced by a scratch copy in build/noise_sensitivity/CASE/CORNER",
        "whose nfet_01v8_lvt model cards carry the changed parameters. The kit's own files are not",
        "touched. The script checks that the 1/f case moves the low-threshold flicker power by exactly",
        "its predicted multiple.",
        "",
    ]
    return "\n".join(lines)


def run_command(corner, source):
    """The signoff sim command of a run folder build/signoff/CONFIG.sim.noise/spec/noise/CORNER."""
    config = Path(source).parents[2].name.split(".sim.")[0]
    return f"signoff sim signoff/{config}.toml noise --corner {corner}"


def parse_run(text):
    corner, _, folder = text.partition("=")
    if not corner or not folder:
        raise argparse.ArgumentTypeError(f"run '{text}' is not CORNER=FOLDER")
    return corner, Path(folder)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", type=parse_run, action="append", required=True, metavar="CORNER=FOLDER",
                        help="a signoff run folder of the noise bench")
    parser.add_argument("--work", type=Path, default=Path("build/noise_sensitivity"))
    parser.add_argument("--hertz", type=float, default=1e4, help="frequency below which the 1/f case keeps the kit's density")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--commit", required=True)
    parser.add_argument("--command", default="make noise-sensitivity")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)

    try:
        results = {}
        jobs = []
        fits = None
        for corner, source in args.run:
            results[corner, "kit"] = noise_figures(source)
            path = kit_models((source / "run.sp").read_text())
            text = Path(path).read_text()
            low, _ = flicker_fit(text, LOW)
            regular, _ = flicker_fit(text, REGULAR)
            if fits not in (None, (low, regular)):
                raise waveform.WaveError(f"{source}: its model file gives other flicker fits")
            fits = low, regular
            for case, fit in (("one_over_f", one_over_f(low, args.hertz)),
                              ("regular", {key: regular[key] for key in FLICKER})):
                folder = args.work / case / corner
                prepare(source, folder, with_fit(text, LOW, fit))
                changed, _ = flicker_fit((folder / "models_fet.spice").read_text(), LOW)
                if any(not math.isclose(changed[key], fit[key], rel_tol=1e-5) for key in FLICKER):
                    raise waveform.WaveError(f"{folder}: the scratch model file does not carry the fit")
                jobs.append((corner, case, folder, start_up_folder(source)))

        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            list(pool.map(lambda job: simulate(job[2], job[3]), jobs))
        for corner, case, folder, _ in jobs:
            results[corner, case] = noise_figures(folder)

        # The 1/f case must move the low-threshold flicker power by exactly its predicted ratio
        for corner, _ in args.run:
            _, kit_flicker, frequency = results[corner, "kit"]
            _, flicker, _ = results[corner, "one_over_f"]
            wanted = (frequency / args.hertz) ** (fits[0]["ef"] - 1.0)
            if not math.isclose((flicker / kit_flicker) ** 2, wanted, rel_tol=0.01):
                raise waveform.WaveError(f"{corner}: the 1/f case moved the flicker power {(flicker / kit_flicker) ** 2:.3f}"
                                         f" times, not {wanted:.3f}")
    except (OSError, subprocess.TimeoutExpired) as error:
        waveform.fail(str(error))
    except waveform.WaveError as error:
        waveform.fail(str(error))

    corners = [corner for corner, _ in args.run]
    for corner in corners:
        for case in ("kit", "one_over_f", "regular"):
            vn, flicker, _ = results[corner, case]
            print(f"{corner} {case}: vn_nv = {vn:.4f}, low-threshold flicker {flicker:.4f} nV/rtHz")
    args.out.write_text(document(results, fits, args.hertz, args.run, args.commit, args.command))


if __name__ == "__main__":
    main()
