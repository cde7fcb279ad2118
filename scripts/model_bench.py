"""Model bench: block runs at one corner, the parameter file, and the model against the transistor chain.

The leaf blocks are wired into a chain by this script, so each block is driven by the one before it and
loaded by the next, with the bias from bias_gen at the same corner. Their runs give the parameter file.
The model then runs in Icarus, and the transistor chain (cells/readout.spice as the fixture wires it)
runs at 100 MHz and with a long pulse, so that the two can be compared.
"""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waveform  # noqa: E402

REFERENCE_HZ = 100e6
GATE_BIAS = 0.4
BIT_NS = 1.0
DROOP_BITS = 32
LINK_SWING = 2e-3

# The bench detector senses its drain current through 1 kohm into 20 pF
RATIO_TAU = 20e-9

PARAM_NAMES = [
    "det_vth", "det_nvt", "det_vg", "det_vg0", "det_rch0", "det_isat0", "det_ratio_tau",
    "zin_re", "zin_im", "idet", "idet_tau",
    "in_gain", "in_hp_hz", "ftd_gain", "ftd_pole_hz", "stage_hp_hz",
    "g1_gain", "g1_pole_hz", "g2_gain", "g2_pole_hz", "g3_gain", "g3_pole_hz",
    "sf_gain", "sf_pole_hz", "noise_density", "out_limit", "out_cm", "bias_tau",
]

KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_BUFFER = "sky130_fd_sc_hd__buf_2"


class BenchError(Exception):
    pass


# Detector equations, as benches/detector.spice

def detector_params(path):
    """The det_* parameters of the bench detector's first .param line."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"{path}: cannot read the detector model ({error.strerror})") from error
    for line in text.splitlines():
        if line.startswith(".param det_vth"):
            values = dict(re.findall(r"(\w+)=(\S+)", line))
            try:
                return {name: float(values[name].replace("u", "e-6"))
                        for name in ("det_vth", "det_nvt", "det_vg0", "det_rch0", "det_isat0")}
            except (KeyError, ValueError):
                break
    raise BenchError(f"{path}: no '.param det_vth=... det_isat0=...' line")


def overdrive(vg, p):
    return p["det_nvt"] * math.log1p(math.exp((vg - p["det_vth"]) / p["det_nvt"]))


def responsivity(vg, p):
    slope = 1.0 / (1.0 + math.exp((p["det_vth"] - vg) / p["det_nvt"]))
    return slope / overdrive(vg, p)


def saturation_current(vg, p):
    return p["det_isat0"] * (overdrive(vg, p) / overdrive(p["det_vg0"], p)) ** 2


def channel_resistance(vg, p):
    return p["det_rch0"] * overdrive(p["det_vg0"], p) / overdrive(vg, p)


def incident_scale(swing, p):
    """Incident amplitude per unit of pattern that gives swing at the open circuit, as benches/link.spice."""
    ratio = min(max(p["idet"] / saturation_current(p["det_vg"], p), 0.0), 0.9)
    return swing * (1.0 - ratio) / responsivity(p["det_vg"], p)


# Parameter file

def write_params(path, values, comments):
    missing = [name for name in PARAM_NAMES if name not in values]
    if missing:
        raise BenchError(f"no value for {', '.join(missing)}")
    lines = [f"# {comment}" for comment in comments]
    lines += [f"{name} = {values[name]:.6g}" for name in PARAM_NAMES]
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    """Values of a parameter file; every name must be known, present once and a number."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"{path}: cannot read the parameter file ({error.strerror})") from error
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        name, equals, value = (part.strip() for part in line.partition("="))
        if not equals or not name or " " in name:
            raise BenchError(f"{path}:{number}: not 'name = value': {line}")
        if name not in PARAM_NAMES:
            raise BenchError(f"{path}:{number}: unknown name {name}")
        if name in values:
            raise BenchError(f"{path}:{number}: {name} given twice")
        try:
            values[name] = float(value)
        except ValueError:
            raise BenchError(f"{path}:{number}: not a number: {value}") from None
        if not math.isfinite(values[name]):
            raise BenchError(f"{path}:{number}: not a finite number: {value}")
    missing = [name for name in PARAM_NAMES if name not in values]
    if missing:
        raise BenchError(f"{path}: no value for {', '.join(missing)}")
    return values


# Frequency-response measurements

def value_at(freq, values, at):
    """Complex value at frequency at, interpolated on a log frequency scale."""
    if not freq[0] <= at <= freq[-1]:
        raise BenchError(f"{at:g} Hz is outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    x = np.log(freq)
    return complex(np.interp(math.log(at), x, values.real), np.interp(math.log(at), x, values.imag))


def crossing(freq, magnitude, level, indices):
    """Frequency where magnitude first falls to level walking through indices, log interpolated."""
    previous = None
    for index in indices:
        if previous is not None and magnitude[index] <= level < magnitude[previous]:
            share = (magnitude[previous] - level) / (magnitude[previous] - magnitude[index])
            low, high = math.log(freq[previous]), math.log(freq[index])
            return math.exp(low + share * (high - low))
        previous = index
    return None


def upper_corner(freq, response, reference=REFERENCE_HZ):
    """First -3 dB point above reference, relative to the response at reference."""
    magnitude = np.abs(response)
    level = abs(value_at(freq, response, reference)) / math.sqrt(2)
    start = int(np.searchsorted(freq, reference))
    corner = crossing(freq, magnitude, level, range(start, len(freq)))
    if corner is None:
        raise BenchError(f"the response does not fall 3 dB below its {reference:g} Hz value within the sweep")
    return corner


def lower_corner(freq, response, reference):
    """First -3 dB point below reference, relative to the response at reference."""
    magnitude = np.abs(response)
    level = abs(value_at(freq, response, reference)) / math.sqrt(2)
    start = int(np.searchsorted(freq, reference, side="right")) - 1
    corner = crossing(freq, magnitude, level, range(start, -1, -1))
    if corner is None:
        raise BenchError(f"the response does not fall 3 dB below its {reference:g} Hz value at low frequency")
    return corner


def midband_gain(response_at_reference, pole_hz=None, highpass_hz=None, reference=REFERENCE_HZ):
    """Signed gain that, with the given first-order pole and high-pass corner, gives the response at reference."""
    gain = abs(response_at_reference)
    if pole_hz:
        gain *= math.hypot(1.0, reference / pole_hz)
    if highpass_hz:
        gain *= math.hypot(1.0, highpass_hz / reference)
    return gain if response_at_reference.real >= 0 else -gain


def input_impedance(loading, rch):
    """Readout input impedance from the detector's loading factor v(det)/v(voc) and its channel resistance."""
    if abs(1 - loading) < 1e-9:
        raise BenchError("the loading factor is 1, no input impedance can be found")
    return rch * loading / (1 - loading)


# Time-domain measurements

def tone(time, values, freq):
    """Amplitude of the tone at freq by least squares, with a mean and a slope taken out."""
    omega = 2 * np.pi * freq
    centred = time - time.mean()
    basis = np.column_stack([np.sin(omega * time), np.cos(omega * time), np.ones_like(time), centred])
    (sine, cosine, _, _), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return float(np.hypot(sine, cosine)), float(math.atan2(cosine, sine))


def gain_db(time, vin, vout, freq, begin, end):
    inside = (time >= begin) & (time <= end)
    if inside.sum() < 20 * (end - begin) * freq:
        raise BenchError(f"too few samples between {begin * 1e9:.1f} and {end * 1e9:.1f} ns")
    ain, _ = tone(time[inside], vin[inside], freq)
    aout, _ = tone(time[inside], vout[inside], freq)
    if ain <= 0 or aout <= 0:
        raise BenchError("no tone at the input or the output")
    return 20 * math.log10(aout / ain)


def droop(time, vout, edge, bits=DROOP_BITS, bit=BIT_NS * 1e-9):
    """Output loss over a run of equal bits after the transition at edge, in % of the output step.

    The level before the edge is the mean of the last bit before it, the step is taken at its extreme
    within two bits, and the end of the run at the centre of the last bit, delayed by the time the
    output takes to reach half its step.
    """
    if time[0] > edge - bit or time[-1] < edge + (bits + 1) * bit:
        raise BenchError("the waveform does not cover the bit before the edge and the whole run")
    before = vout[(time >= edge - bit) & (time < edge)].mean()
    early = (time >= edge) & (time <= edge + 2 * bit)
    change = vout[early] - before
    peak_index = int(np.argmax(np.abs(change)))
    step = change[peak_index]
    if step == 0:
        raise BenchError("the output does not move at the edge")
    half = np.nonzero(change * np.sign(step) >= 0.5 * abs(step))[0][0]
    latency = time[early][half] - edge
    last = np.interp(edge + (bits - 0.5) * bit + latency, time, vout) - before
    return 100.0 * (step - last) / step, step


def settle_tau(time, values, start, share=1 - math.exp(-1)):
    """First-order time constant that reaches share of the change from start when values do.

    The final value is the mean of the last 5% of the record.
    """
    after = time >= start
    if after.sum() < 10:
        raise BenchError(f"fewer than 10 samples after {start * 1e9:.2f} ns")
    t, v = time[after], values[after]
    initial = values[time < start][-1] if np.any(time < start) else v[0]
    final = v[t >= t[-1] - 0.05 * (t[-1] - start)].mean()
    if final == initial:
        raise BenchError("the value does not change after the start")
    covered = (v - initial) / (final - initial)
    reached = np.nonzero(covered >= share)[0]
    if reached.size == 0:
        raise BenchError("the value does not settle")
    index = reached[0]
    if index == 0:
        moment = t[0] - start
    else:
        low, high = covered[index - 1], covered[index]
        moment = t[index - 1] - start + (share - low) / (high - low) * (t[index] - t[index - 1])
    return float(moment / -math.log(1 - share))


# Compression

def fundamental(curve_in, curve_out, amplitude, points=256):
    """Fundamental amplitude at the output of a static curve driven by a sine of the given amplitude."""
    phase = 2 * np.pi * np.arange(points) / points
    drive = amplitude * np.sin(phase)
    if drive.min() < curve_in[0] or drive.max() > curve_in[-1]:
        raise BenchError(f"a sine of {amplitude:g} leaves the swept range")
    out = np.interp(drive, curve_in, curve_out)
    return float(2 * np.abs(np.dot(out, np.sin(phase))) / points)


def compression_point(curve_in, curve_out):
    """Output peak-to-peak where the fundamental gain of a static curve is 1 dB below its small-signal gain."""
    order = np.argsort(curve_in)
    curve_in, curve_out = np.asarray(curve_in)[order], np.asarray(curve_out)[order]
    span = min(-curve_in[0], curve_in[-1])
    if span <= 0:
        raise BenchError("the sweep does not span zero")
    amplitudes = span * np.geomspace(1e-3, 0.999, 400)
    gains = np.array([fundamental(curve_in, curve_out, amplitude) / amplitude for amplitude in amplitudes])
    target = gains[0] * 10 ** (-1 / 20)
    below = np.nonzero(gains <= target)[0]
    if below.size == 0:
        raise BenchError("the gain does not fall 1 dB within the sweep")
    index = below[0]
    share = (gains[index - 1] - target) / (gains[index - 1] - gains[index])
    amplitude = amplitudes[index - 1] + share * (amplitudes[index] - amplitudes[index - 1])
    return 2 * target * amplitude


def tanh_limit(op1db_pp):
    """Limit L of L*tanh(x/L) whose 1 dB compression point is op1db_pp at the output."""
    curve = np.linspace(-20.0, 20.0, 8001)
    return op1db_pp / compression_point(curve, np.tanh(curve))


# ngspice runs

def ngspice(deck, folder, log_name):
    log = folder / log_name
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    text = done.stdout + done.stderr
    if done.returncode != 0:
        raise BenchError(f"ngspice failed on {deck.name} (exit {done.returncode}), see {log}")
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "simulation interrupted" in lowered or "fatal" in lowered \
                or "timestep too small" in lowered or "no such vector" in lowered \
                or ("meas" in lowered and "fail" in lowered):
            raise BenchError(f"ngspice on {deck.name}: {line.strip()}, see {log}")
    return text


def measures(text, names, deck):
    """'meas NAME VALUE' lines that a deck echoed."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "meas":
            try:
                found[words[1]] = float(words[2])
            except ValueError:
                raise BenchError(f"{deck}: unparsed value in '{line.strip()}'") from None
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise BenchError(f"{deck}: no value for {', '.join(missing)}")
    return found


def read_columns(path, names):
    try:
        return waveform.read(path, names)
    except waveform.WaveError as error:
        raise BenchError(str(error)) from None


def kit_buffer(folder):
    """Copy of the kit's buf_2 subckt alone, for the enables."""
    if not os.environ.get("PDK_ROOT"):
        raise BenchError("PDK_ROOT is not set, so the kit's buffer cannot be found")
    source = Path(os.environ["PDK_ROOT"]) / KIT_CELLS
    try:
        text = source.read_text()
    except OSError as error:
        raise BenchError(f"{source}: cannot read the kit cells ({error.strerror})") from error
    match = re.search(rf"^\.subckt {KIT_BUFFER} .*?^\.ends", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise BenchError(f"{source}: no {KIT_BUFFER}")
    path = folder / "kit_buffer.spice"
    path.write_text(f"* {KIT_BUFFER}, copied from {source}\n{match.group(0)}\n")
    return path


class Setting:
    def __init__(self):
        try:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.corner = os.environ["SIGNOFF_CORNER"]
        except KeyError as error:
            raise BenchError(f"{error.args[0]} is not set; the bench runs under signoff") from None
        self.seed = int(os.environ.get("SIGNOFF_SEED") or 1)
        self.root = Path.cwd()
        self.buffer = kit_buffer(self.folder)

        # ngspice reads this from its working folder; the kit needs HSPICE compatibility
        (self.folder / ".spiceinit").write_text(
            "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n")

    def includes(self, *extra):
        lines = [f".include {self.header}", f".include {self.netlist}", f".include {self.buffer}",
                 f".include {self.root / 'benches/operating.spice'}", f".include {self.root / 'benches/detector.spice'}"]
        lines += [f".include {self.root / path}" for path in extra]
        return "\n".join(lines)


# Decks

SUPPLY_AND_ENABLES = """
vdd vdd 0 {vdd}
ven en_in 0 {vdd}
videt idet_in 0 {vdd}
vacq acq_in 0 0
xbuf_en en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbuf_idet idet_in 0 0 vdd vdd en_idet sky130_fd_sc_hd__buf_2
xbuf_acq acq_in 0 0 vdd vdd acquire sky130_fd_sc_hd__buf_2
"""

# The leaf blocks wired as cells/readout.spice wires them, with its estimated wire loads
BLOCK_CHAIN = """
xdetector det stim voc ratio detector vg={vgdet}
xbias vdd 0 en ib_det ib_ftd ib_g1 ib_g2 ib_g3 ib_sf ib_ol vb vcm bias_gen
xdet vdd 0 en_idet ib_det det gate vbq det_bias
xftd vdd 0 ib_ftd gate vb vbq retp retn a1p a1n ftd_stage
xg1 vdd 0 ib_g1 a1p a1n a2p a2n gain_stage
xg2 vdd 0 ib_g2 a2p a2n a3p a3n gain_stage
xg3 vdd 0 ib_g3 a3p a3n a4p a4n gain_stage
xsf vdd 0 ib_sf a4p a4n outp outn sf_buffer
xol vdd 0 en acquire ib_ol outp outn vcm retp retn offset_loop
cw_outp_loop outp 0 4f
cw_outn_loop outn 0 4f
cw_retp retp 0 16f
cw_retn retn 0 16f
cp_outp_loop outp 0 5f
cp_outn_loop outn 0 5f
cw_det det 0 8f
cw_gate gate 0 6f
cw_a1p a1p 0 8f
cw_a1n a1n 0 8f
cw_a2p a2p 0 8f
cw_a2n a2n 0 8f
cw_a3p a3p 0 8f
cw_a3n a3n 0 8f
cw_a4p a4p 0 8f
cw_a4n a4n 0 8f
cw_outp outp 0 20f
cw_outn outn 0 20f
cp_det_mim det 0 10f
cload_p outp 0 200f
cload_n outn 0 200f
"""

BIASED = """
let biased = isupply_ma gt isupply_min * 1e3
if biased
  echo "meas biased 1"
else
  echo "meas biased 0"
end
"""


def blocks_deck(setting):
    """Operating point, frequency response of every block and input-referred noise."""
    return f"""* Model block runs: frequency response and noise of each block in the chain
{setting.includes()}
.param vgdet={GATE_BIAS}
{SUPPLY_AND_ENABLES}
vstim stim 0 dc 0 ac 1
{BLOCK_CHAIN}
.control
set num_threads=1
op
let isupply_ma = -i(vdd) * 1e3
let idet = i(v.xdetector.vsense)
let out_cm = (v(outp) + v(outn)) / 2
echo "meas isupply_ma $&isupply_ma"
echo "meas idet $&idet"
echo "meas out_cm $&out_cm"
{BIASED}
ac dec 40 100k 100g
let re_voc = real(v(voc))
let im_voc = imag(v(voc))
let re_det = real(v(det))
let im_det = imag(v(det))
let re_gate = real(v(gate))
let im_gate = imag(v(gate))
let re_a1 = real(v(a1p) - v(a1n))
let im_a1 = imag(v(a1p) - v(a1n))
let re_a2 = real(v(a2p) - v(a2n))
let im_a2 = imag(v(a2p) - v(a2n))
let re_a3 = real(v(a3p) - v(a3n))
let im_a3 = imag(v(a3p) - v(a3n))
let re_a4 = real(v(a4p) - v(a4n))
let im_a4 = imag(v(a4p) - v(a4n))
let re_out = real(v(outp) - v(outn))
let im_out = imag(v(outp) - v(outn))
set wr_singlescale
set wr_vecnames
wrdata blocks_ac.txt re_voc im_voc re_det im_det re_gate im_gate re_a1 im_a1 re_a2 im_a2 re_a3 im_a3 re_a4 im_a4 re_out im_out
noise v(outp, outn) vstim dec 1 {REFERENCE_HZ:g} {REFERENCE_HZ:g} 1
let density = onoise_spectrum
echo "meas output_noise $&density"
.endc
.end
"""


LIMIT_SPAN = 0.12
LIMIT_RAMP = 240e-9


def limit_deck(setting):
    """Transfer of the three gain stages and the buffer under a slow differential ramp, for the soft limit."""
    return f"""* Model block runs: large-signal transfer of the three gain stages and the buffer
{setting.includes()}
.param vgdet={GATE_BIAS}
{SUPPLY_AND_ENABLES}
vstim stim 0 0
xdetector det stim voc ratio detector vg={{vgdet}}
xbias vdd 0 en ib_det ib_ftd ib_g1 ib_g2 ib_g3 ib_sf ib_ol vb vcm bias_gen
xdet vdd 0 en_idet ib_det det gate vbq det_bias

xftd vdd 0 ib_ftd gate vb vbq vcm vcm f1p f1n ftd_stage
cw_f1p f1p 0 8f
cw_f1n f1n 0 8f

* The doubler's outputs keep only their wire loads. The first gain stage is driven around
* vcm through 102 ohm, about the doubler's load, with a slow differential ramp.
vdiff diff 0 pwl(0 {-LIMIT_SPAN:g} {LIMIT_RAMP:g} {LIMIT_SPAN:g})
bsource_p srcp 0 v = v(vcm) + v(diff) / 2
bsource_n srcn 0 v = v(vcm) - v(diff) / 2
rsource_p srcp a1p 102
rsource_n srcn a1n 102
xg1 vdd 0 ib_g1 a1p a1n a2p a2n gain_stage
xg2 vdd 0 ib_g2 a2p a2n a3p a3n gain_stage
xg3 vdd 0 ib_g3 a3p a3n a4p a4n gain_stage
xsf vdd 0 ib_sf a4p a4n outp outn sf_buffer
cload_p outp 0 200f
cload_n outn 0 200f

.control
set num_threads=1
save diff outp outn vdd i(vdd)
tran 0.2n {LIMIT_RAMP:g} 0 0.5n
meas tran isupply avg i(vdd) from=0 to={LIMIT_RAMP:g}
let isupply_ma = -isupply * 1e3
echo "meas isupply_ma $&isupply_ma"
{BIASED}
let vout = v(outp) - v(outn)
let vin = v(diff)
set wr_singlescale
set wr_vecnames
wrdata limit_wave.txt vin vout
.endc
.end
"""


SETTLE_START = 10e-9
SETTLE_IDET = 2.5e-6
SETTLE_END = 2.6e-6


def settle_deck(setting):
    """Bias start-up after en, then the detector current after en_idet."""
    return f"""* Model block runs: bias start-up after en and detector current after en_idet
{setting.includes()}
.param vgdet={GATE_BIAS}
vdd vdd 0 {{vdd}}
ven en_in 0 pwl(0 0 {SETTLE_START:g} 0 {SETTLE_START + 100e-12:g} {{vdd}})
videt idet_in 0 pwl(0 0 {SETTLE_IDET:g} 0 {SETTLE_IDET + 100e-12:g} {{vdd}})
xbuf_en en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbuf_idet idet_in 0 0 vdd vdd en_idet sky130_fd_sc_hd__buf_2
vstim stim 0 0
{BLOCK_CHAIN}
.tran 1n {SETTLE_END:g} 0 5n

.control
set num_threads=1
save vdd i(vdd) i(v.xdetector.vsense)
run
let isupply = -i(vdd)
let idrain = i(v.xdetector.vsense)
meas tran isupply_end avg isupply from={SETTLE_IDET - 0.2e-6:g} to={SETTLE_IDET:g}
let isupply_ma = isupply_end * 1e3
echo "meas isupply_ma $&isupply_ma"
{BIASED}
set wr_singlescale
set wr_vecnames
wrdata settle_wave.txt isupply idrain
.endc
.end
"""


DROOP_EDGE = 3e-9
DROOP_END = DROOP_EDGE + (DROOP_BITS + 2) * BIT_NS * 1e-9


def circuit_deck(setting):
    """The transistor chain as the fixture wires it: gain at 100 MHz, then a transition and a long run of ones."""
    return f"""* Model bench: transistor chain at 100 MHz and a long pulse at 2 mVpp
{setting.includes('cells/readout.spice')}
.param vgdet={GATE_BIAS}
{SUPPLY_AND_ENABLES}
xdetector det stim voc ratio detector vg={{vgdet}}
xdut vdd 0 en en_idet acquire det outp outn readout
cload_p outp 0 200f
cload_n outn 0 200f

* a transition from zeros to {DROOP_BITS} ones, scaled as the link bench scales its pattern
vpattern pattern 0 dc 0 ac 1 pwl(0 -0.5 {DROOP_EDGE:g} -0.5 {DROOP_EDGE + 100e-12:g} 0.5)
bstim stim 0 v = {LINK_SWING:g} * (1 - min(max(v(ratio), 0), 0.9)) / {{det_resp(vgdet)}} * v(pattern)

.control
set num_threads=1
op
let isupply_ma = -i(vdd) * 1e3
let idet = i(v.xdetector.vsense)
echo "meas isupply_ma $&isupply_ma"
echo "meas idet $&idet"
{BIASED}
ac lin 1 {REFERENCE_HZ:g} {REFERENCE_HZ:g}
let response = (v(outp) - v(outn)) / v(voc)
let gain = db(response)
let phase = cph(response)
echo "meas circuit_gain_db $&gain"
echo "meas circuit_phase $&phase"
tran 10p {DROOP_END:g} 0 50p
meas tran isupply_tran avg i(vdd) from=0 to={DROOP_END:g}
let isupply_tran_ma = -isupply_tran * 1e3
let tran_biased = isupply_tran_ma gt isupply_min * 1e3
echo "meas isupply_tran_ma $&isupply_tran_ma"
echo "meas tran_biased $&tran_biased"
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata circuit_droop.txt vout voc
.endc
.end
"""


def run_deck(setting, name, text, names):
    deck = setting.folder / f"{name}.spice"
    deck.write_text(text)
    output = ngspice(deck, setting.folder, f"{name}.log")
    found = measures(output, names + ["biased", "isupply_ma"], deck.name)
    if found["biased"] != 1:
        raise BenchError(f"{deck.name}: the supply current is {found['isupply_ma']:.3f} mA, below isupply_min; "
                         "the circuit is not biased and no figure is printed")
    return found


# Block runs to parameters

def block_params(setting, detector):
    values = {"det_vg": GATE_BIAS, "det_ratio_tau": RATIO_TAU, **detector}
    rch = channel_resistance(GATE_BIAS, detector)

    found = run_deck(setting, "blocks", blocks_deck(setting), ["idet", "out_cm", "output_noise"])
    values["idet"] = found["idet"]
    values["out_cm"] = found["out_cm"]
    names = ["re_voc", "im_voc", "re_det", "im_det", "re_gate", "im_gate", "re_a1", "im_a1", "re_a2", "im_a2",
             "re_a3", "im_a3", "re_a4", "im_a4", "re_out", "im_out"]
    freq, columns = read_columns(setting.folder / "blocks_ac.txt", names)
    node = {name: columns["re_" + name] + 1j * columns["im_" + name] for name in ("voc", "det", "gate", "a1", "a2", "a3", "a4", "out")}

    loading = value_at(freq, node["det"] / node["voc"], REFERENCE_HZ)
    zin = input_impedance(loading, rch)
    values["zin_re"], values["zin_im"] = zin.real, zin.imag

    # input coupling, referred to its flat band well above the corner
    coupling = node["gate"] / node["det"]
    values["in_hp_hz"] = lower_corner(freq, coupling, 10 * REFERENCE_HZ)
    values["in_gain"] = midband_gain(value_at(freq, coupling, REFERENCE_HZ), highpass_hz=values["in_hp_hz"])

    doubler = node["a1"] / node["gate"]
    values["stage_hp_hz"] = lower_corner(freq, doubler, REFERENCE_HZ)
    values["ftd_pole_hz"] = upper_corner(freq, doubler)
    values["ftd_gain"] = midband_gain(value_at(freq, doubler, REFERENCE_HZ), values["ftd_pole_hz"], values["stage_hp_hz"])

    for block, source, load in (("g1", "a1", "a2"), ("g2", "a2", "a3"), ("g3", "a3", "a4"), ("sf", "a4", "out")):
        response = node[load] / node[source]
        values[f"{block}_pole_hz"] = upper_corner(freq, response)
        values[f"{block}_gain"] = midband_gain(value_at(freq, response, REFERENCE_HZ), values[f"{block}_pole_hz"])

    chain = abs(value_at(freq, node["out"] / node["voc"], REFERENCE_HZ))
    values["noise_density"] = found["output_noise"] / chain

    run_deck(setting, "limit", limit_deck(setting), [])
    _, ramp = read_columns(setting.folder / "limit_wave.txt", ["vin", "vout"])
    values["blocks_op1db"] = compression_point(ramp["vin"], ramp["vout"] - np.interp(0.0, ramp["vin"], ramp["vout"]))
    values["out_limit"] = tanh_limit(values["blocks_op1db"])

    run_deck(setting, "settle", settle_deck(setting), [])
    time, wave = read_columns(setting.folder / "settle_wave.txt", ["isupply", "idrain"])
    before = time < SETTLE_IDET
    # The supply current comes back in two steps, the bias within 100 ns and the doubler's tails
    # with vbq, so the model's single lag is fitted to the time to 95%.
    values["bias_tau"] = settle_tau(time[before], wave["isupply"][before], SETTLE_START, share=0.95)
    values["idet_tau"] = settle_tau(time, wave["idrain"], SETTLE_IDET)
    return values


# Model runs

def model_run(setting, params_path, name, arguments):
    folder = setting.folder
    binary = folder / f"{Path(params_path).stem}.vvp"
    if not binary.exists():
        compile_model(binary, params_path, setting.seed)
    wave = folder / f"{name}.txt"
    done = subprocess.run(["vvp", "-n", str(binary), f"+wave={wave}", *arguments], cwd=folder,
                          capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr or "error" in (done.stdout + done.stderr).lower():
        raise BenchError(f"the model run {name} failed, see {folder / (name + '.log')}")
    return read_columns(wave, ["vin", "voc", "vout"])


def compile_model(binary, params_path, seed, root=None):
    root = Path(root or Path.cwd())
    command = ["iverilog", "-g2012", f"-DMODEL_PARAMS=\"{params_path}\"", f"-DMODEL_SEED={seed}", "-o", str(binary),
               str(root / "model/readout_model.sv"), str(root / "tb/model_tb.sv")]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed: {done.stderr.strip()}")


def model_lead(values):
    """Time for the model's bias and both coupling corners to settle, at least 2 us."""
    return max(2e-6, 10 * values["bias_tau"], 10 / (2 * math.pi * min(values["in_hp_hz"], values["stage_hp_hz"])))


def model_gain(setting, params_path, values):
    lead = model_lead(values)
    amplitude = incident_scale(LINK_SWING, values) / 2
    time, wave = model_run(setting, params_path, "model_sine", [
        "+mode=sine", f"+amplitude={amplitude:.6e}", f"+frequency={REFERENCE_HZ:g}",
        f"+from_ps={int(lead * 1e12)}", f"+stop_ps={int((lead + 0.3e-6) * 1e12)}"])
    return gain_db(time, wave["voc"], wave["vout"], REFERENCE_HZ, lead, lead + 0.3e-6)


def model_droop(setting, params_path, values):
    bits_file = setting.folder / "droop_bits.txt"
    bits_file.write_text("0\n" + "1\n" * (DROOP_BITS + 2))
    edge = model_lead(values)
    time, wave = model_run(setting, params_path, "model_droop", [
        "+mode=bits", f"+bits={bits_file}", f"+amplitude={incident_scale(LINK_SWING, values):.6e}",
        f"+lead_ps={int((edge - BIT_NS * 1e-9) * 1e12)}", f"+bit_ps={int(BIT_NS * 1000)}",
        f"+from_ps={int((edge - 2e-9) * 1e12)}", f"+stop_ps={int((edge + (DROOP_BITS + 2) * 1e-9) * 1e12)}"])
    return droop(time, wave["vout"], edge)


def main():
    try:
        setting = Setting()
        detector = detector_params(setting.root / "benches/detector.spice")
        values = block_params(setting, detector)
        blocks_op1db = values.pop("blocks_op1db")
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
        params_path = setting.folder / "readout_model.params"
        write_params(params_path, values, [
            f"Readout model parameters at {setting.corner}, from block runs of scripts/model_bench.py"
            + (f" at commit {commit}" if commit else "")])

        model_db = model_gain(setting, params_path, values)
        # The transistor transient has no noise, so the model's long pulse runs without it too
        quiet_path = setting.folder / "readout_model_quiet.params"
        write_params(quiet_path, {**values, "noise_density": 0.0}, [
            f"The parameters of readout_model.params at {setting.corner} without noise, for the long pulse"])
        model_droop_pct, model_step = model_droop(setting, quiet_path, values)

        found = run_deck(setting, "circuit", circuit_deck(setting), ["circuit_gain_db", "isupply_tran_ma", "tran_biased"])
        if found["tran_biased"] != 1:
            raise BenchError(f"the transistor chain draws {found['isupply_tran_ma']:.3f} mA in the transient, "
                             "below isupply_min; no figure is printed")
        time, wave = read_columns(setting.folder / "circuit_droop.txt", ["vout", "voc"])
        circuit_droop_pct, circuit_step = droop(time, wave["vout"], DROOP_EDGE)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

    print(f"blocks_op1db_mvppd = {blocks_op1db * 1e3:.1f}")
    print(f"droop_model_step_mv = {model_step * 1e3:.3f}")
    print(f"droop_circuit_step_mv = {circuit_step * 1e3:.3f}")
    print(f"droop_model_pct = {model_droop_pct:.2f}")
    print(f"droop_circuit_pct = {circuit_droop_pct:.2f}")
    print(f"model_gain_db = {model_db:.3f}")
    print(f"circuit_gain_db = {found['circuit_gain_db']:.3f}")
    print(f"gain_error_db = {abs(model_db - found['circuit_gain_db']):.3f}")
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"CPU time of the bench {sum(usage.ru_utime + usage.ru_stime for usage in used):.1f} s")


if __name__ == "__main__":
    main()
