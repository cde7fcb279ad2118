"""Known-answer tests of the model bench's measurements, its parameter files and the model itself."""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import model_bench as bench  # noqa: E402

CASES = ROOT / "tests" / "cases"
TEST_PARAMS = CASES / "readout_model_test.params"


# Parameter files

def test_test_parameters_read():
    values = bench.read_params(TEST_PARAMS)
    assert values["g2_gain"] == -2.8
    assert values["in_hp_hz"] == 1e7
    assert set(values) == set(bench.PARAM_NAMES)


def test_typical_parameters_read():
    values = bench.read_params(CASES / "readout_model_tt.params")
    assert 20 < values["ftd_pole_hz"] / 1e8 < 200
    assert (CASES / "readout_model_tt.params").read_text().startswith("# Written by 'signoff sim signoff/readout.toml model")


def test_parameters_round_trip(tmp_path):
    values = bench.read_params(TEST_PARAMS)
    bench.write_params(tmp_path / "p.params", values, ["round trip"])
    assert bench.read_params(tmp_path / "p.params") == values


def edited(tmp_path, old, new):
    text = TEST_PARAMS.read_text()
    assert old in text
    path = tmp_path / "edited.params"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("g1_gain = 2.8", "g1_gain = 2.8\ng4_gain = 2.8", "unknown name g4_gain"),
    ("g1_gain = 2.8\n", "", "no value for g1_gain"),
    ("g1_gain = 2.8", "g1_gain 2.8", "not 'name = value'"),
    ("g1_gain = 2.8", "g1_gain = 2.8x", "not a number"),
    ("g1_gain = 2.8", "g1_gain = nan", "not a finite number"),
    ("g1_gain = 2.8", "g1_gain = 2.8\ng1_gain = 2.9", "given twice"),
])
def test_bad_parameter_file_fails(tmp_path, old, new, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.read_params(edited(tmp_path, old, new))


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="cannot read"):
        bench.read_params(tmp_path / "none.params")


def test_writer_refuses_a_missing_value(tmp_path):
    values = bench.read_params(TEST_PARAMS)
    del values["sf_pole_hz"]
    with pytest.raises(bench.BenchError, match="sf_pole_hz"):
        bench.write_params(tmp_path / "p.params", values, [])


# Detector equations

def test_detector_at_its_reference_bias():
    p = bench.detector_params(ROOT / "benches" / "detector.spice")
    assert p == {"det_vth": 0.3, "det_nvt": 0.04, "det_vg0": 0.4, "det_rch0": 300.0, "det_isat0": 6.25e-6}
    vov = 0.04 * math.log(1 + math.exp(2.5))
    assert bench.overdrive(0.4, p) == pytest.approx(vov)
    assert bench.responsivity(0.4, p) == pytest.approx(1 / (1 + math.exp(-2.5)) / vov)
    assert bench.saturation_current(0.4, p) == pytest.approx(6.25e-6)
    assert bench.channel_resistance(0.4, p) == pytest.approx(300)
    # isat goes as vov^2 and rch as 1/vov
    ratio = bench.overdrive(0.5, p) / vov
    assert bench.saturation_current(0.5, p) == pytest.approx(6.25e-6 * ratio ** 2)
    assert bench.channel_resistance(0.5, p) == pytest.approx(300 / ratio)


def test_incident_scale_follows_the_current():
    p = bench.read_params(TEST_PARAMS)
    open_drain = bench.incident_scale(2e-3, {**p, "idet": 0.0})
    assert open_drain == pytest.approx(2e-3 / bench.responsivity(0.4, p))
    assert bench.incident_scale(2e-3, p) == pytest.approx(open_drain * (1 - 3e-6 / 6.25e-6))


def test_detector_params_missing_line(tmp_path):
    path = tmp_path / "detector.spice"
    path.write_text("* no parameters\n")
    with pytest.raises(bench.BenchError, match="no '.param det_vth"):
        bench.detector_params(path)


# Frequency response

FREQ = np.geomspace(1e5, 1e11, 241)


def block(gain, pole, highpass=None):
    s = 1j * FREQ
    response = gain / (1 + s / pole)
    if highpass:
        response = response * (s / highpass) / (1 + s / highpass)
    return response


def test_first_order_block():
    response = block(-2.8, 5e9, 3e6)
    pole = bench.upper_corner(FREQ, response)
    highpass = bench.lower_corner(FREQ, response, bench.REFERENCE_HZ)
    assert pole == pytest.approx(5e9, rel=0.01)
    assert highpass == pytest.approx(3e6, rel=0.01)
    gain = bench.midband_gain(bench.value_at(FREQ, response, bench.REFERENCE_HZ), pole, highpass)
    assert gain == pytest.approx(-2.8, rel=1e-3)


def test_corners_are_the_first_beyond_the_reference():
    # two poles: the first -3 dB point is the lower one, in either order of the factors
    for first, second in ((2e9, 20e9), (20e9, 2e9)):
        response = block(1.0, first) * block(1.0, second)
        assert bench.upper_corner(FREQ, response) == pytest.approx(1.0 / math.sqrt(1 / 2e9 ** 2 + 1 / 20e9 ** 2), rel=0.03)
    for first, second in ((1e6, 10e6), (10e6, 1e6)):
        response = block(1.0, 1e11, first) * block(1.0, 1e11, second)
        assert bench.lower_corner(FREQ, response, 1e9) == pytest.approx(10e6, rel=0.06)


def test_corner_outside_the_sweep_fails():
    with pytest.raises(bench.BenchError, match="does not fall 3 dB"):
        bench.upper_corner(FREQ, block(1.0, 1e13))
    with pytest.raises(bench.BenchError, match="at low frequency"):
        bench.lower_corner(FREQ, block(1.0, 1e10), bench.REFERENCE_HZ)
    with pytest.raises(bench.BenchError, match="outside the sweep"):
        bench.value_at(FREQ, block(1.0, 1e10), 1e12)


def test_input_impedance_from_loading():
    zin = 3000 - 5500j
    assert bench.input_impedance(zin / (zin + 300), 300) == pytest.approx(zin)
    with pytest.raises(bench.BenchError):
        bench.input_impedance(1.0, 300)


# Time-domain measurements

def test_tone_gain():
    time = np.arange(0, 300e-9, 10e-12)
    vin = 1e-3 * np.sin(2 * np.pi * 1e8 * time) + 0.2e-3
    vout = -0.05 * np.sin(2 * np.pi * 1e8 * time + 0.3) + 1e-3 * np.exp(-time / 50e-9)
    assert bench.gain_db(time, vin, vout, 1e8, 0, 300e-9) == pytest.approx(20 * math.log10(50), abs=0.02)
    with pytest.raises(bench.BenchError, match="too few samples"):
        bench.gain_db(time[::500], vin[::500], vout[::500], 1e8, 0, 300e-9)


def pulse(step, tau, edge=3e-9, rise=0.2e-9):
    time = np.arange(0, edge + 40e-9, 10e-12)
    after = np.clip(time - edge, 0, None)
    shape = np.where(time < edge, 0.0, np.minimum(after / rise, 1.0) * np.exp(-after / tau))
    return time, 0.3 + step * shape


@pytest.mark.parametrize("step", [0.1, -0.1])
def test_droop_of_a_known_decay(step):
    time, vout = pulse(step, 20e-9)
    droop, measured = bench.droop(time, vout, 3e-9)
    assert measured == pytest.approx(step, rel=0.02)
    # the last bit's centre, delayed by the 0.1 ns that the ramp takes to half the step
    expected = 100 * (1 - math.exp(-(31.5e-9 + 0.1e-9) / 20e-9) / math.exp(-0.2e-9 / 20e-9))
    assert droop == pytest.approx(expected, abs=0.5)


def test_droop_needs_the_whole_run():
    time, vout = pulse(0.1, 20e-9)
    with pytest.raises(bench.BenchError, match="does not cover"):
        bench.droop(time[time < 20e-9], vout[time < 20e-9], 3e-9)
    with pytest.raises(bench.BenchError, match="does not move"):
        bench.droop(time, np.zeros_like(time), 3e-9)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_settle_tau(sign):
    time = np.arange(0, 2e-6, 1e-9)
    values = 0.01 + sign * 0.02 * np.where(time < 10e-9, 0.0, 1 - np.exp(-(time - 10e-9) / 100e-9))
    assert bench.settle_tau(time, values, 10e-9) == pytest.approx(100e-9, rel=0.02)
    assert bench.settle_tau(time, values, 10e-9, share=0.95) == pytest.approx(100e-9, rel=0.02)
    with pytest.raises(bench.BenchError, match="does not change"):
        bench.settle_tau(time, np.ones_like(time), 10e-9)


# Compression

def test_compression_of_tanh():
    x = np.linspace(-5, 5, 2001)
    point = bench.compression_point(x, 0.5 * np.tanh(x))
    # tanh's fundamental gain is 1 dB down at an input amplitude of 0.7127 of the limit, where
    # the output fundamental is 0.6352 of it
    assert point == pytest.approx(0.5 * 2 * 0.6352, rel=2e-3)
    assert bench.compression_point(x[::-1], 0.5 * np.tanh(x[::-1])) == pytest.approx(point)
    assert bench.tanh_limit(point) == pytest.approx(0.5, rel=1e-3)


def test_compression_needs_a_limit():
    x = np.linspace(-1, 1, 201)
    with pytest.raises(bench.BenchError, match="does not fall 1 dB"):
        bench.compression_point(x, 3 * x)
    with pytest.raises(bench.BenchError, match="does not span zero"):
        bench.compression_point(x[x > 0.1], x[x > 0.1])


# Simulator output

def test_measures(tmp_path):
    text = "meas idet 3.07E-06\nother line\nmeas out_cm 0.769\n"
    assert bench.measures(text, ["idet", "out_cm"], "deck") == {"idet": 3.07e-6, "out_cm": 0.769}
    with pytest.raises(bench.BenchError, match="no value for out_cm"):
        bench.measures("meas idet 1\nmeas out_cm \n", ["idet", "out_cm"], "deck")
    with pytest.raises(bench.BenchError, match="unparsed value"):
        bench.measures("meas idet abc\n", ["idet"], "deck")


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time vin voc vout\n0 0 0 0\n1e-11 0 x 0\n")
    with pytest.raises(bench.BenchError, match="not a number"):
        bench.read_columns(path, ["vin", "voc", "vout"])
    with pytest.raises(bench.BenchError, match="cannot read"):
        bench.read_columns(tmp_path / "none.txt", ["vout"])


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="")
def test_ngspice_error_fails(tmp_path):
    deck = tmp_path / "bad.spice"
    deck.write_text("* bad deck\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nlet x = v(nowhere)\necho \"meas x $&x\"\n.endc\n.end\n")
    with pytest.raises(bench.BenchError):
        bench.ngspice(deck, tmp_path, "bad.log")


def test_ngspice_is_installed():
    assert shutil.which("ngspice"), "ngspice is needed by the model bench"
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus is needed by the model tests"


# The model in Icarus

def run_model(tmp_path, params, *arguments):
    binary = tmp_path / "model.vvp"
    bench.compile_model(binary, params, 1, ROOT)
    wave = tmp_path / "wave.txt"
    done = subprocess.run(["vvp", "-n", str(binary), f"+wave={wave}", *arguments], cwd=tmp_path,
                          capture_output=True, text=True, timeout=300)
    return done, wave


def expected_gain_db(p, freq):
    """Gain from the open-circuit voltage to the output: loading, gains, high-pass and low-pass factors."""
    rch = bench.channel_resistance(p["det_vg"], p)
    zin = complex(p["zin_re"], p["zin_im"])
    gain = abs(zin / (zin + rch)) * abs(p["in_gain"] * p["ftd_gain"] * p["g1_gain"] * p["g2_gain"] * p["g3_gain"] * p["sf_gain"])
    for corner in ("in_hp_hz", "stage_hp_hz"):
        gain /= math.hypot(1, p[corner] / freq)
    for pole in ("ftd_pole_hz", "g1_pole_hz", "g2_pole_hz", "g3_pole_hz", "sf_pole_hz"):
        gain /= math.hypot(1, freq / p[pole])
    return 20 * math.log10(gain)


def test_model_gain_at_100_mhz(tmp_path):
    p = bench.read_params(TEST_PARAMS)
    done, wave = run_model(tmp_path, TEST_PARAMS, "+mode=sine", "+amplitude=2e-5", "+frequency=1e8",
                           "+from_ps=600000", "+stop_ps=800000")
    assert done.returncode == 0, done.stdout + done.stderr
    time, columns = bench.read_columns(wave, ["vin", "voc", "vout"])
    measured = bench.gain_db(time, columns["voc"], columns["vout"], 1e8, 600e-9, 800e-9)
    assert measured == pytest.approx(expected_gain_db(p, 1e8), abs=0.1)

    # the open-circuit voltage is the incident amplitude times the current-driven responsivity
    ratio = p["idet"] / bench.saturation_current(0.4, p)
    voc_db = bench.gain_db(time, columns["vin"], columns["voc"], 1e8, 600e-9, 800e-9)
    assert voc_db == pytest.approx(20 * math.log10(bench.responsivity(0.4, p) / (1 - ratio)), abs=0.01)


@pytest.mark.parametrize("old, new, message", [
    ("g1_gain = 2.8", "g1_gain = 2.8\ng4_gain = 2.8", "unknown name g4_gain"),
    ("g1_gain = 2.8\n", "", "no value for g1_gain"),
    ("g1_gain = 2.8", "g1_gain = 2.8x", "not 'name = value'"),
])
def test_model_stops_on_a_bad_file(tmp_path, old, new, message):
    done, _ = run_model(tmp_path, edited(tmp_path, old, new), "+mode=sine", "+amplitude=1e-5",
                        "+frequency=1e8", "+stop_ps=1000")
    assert done.returncode != 0
    assert message in done.stdout + done.stderr


def test_model_stops_without_its_file(tmp_path):
    done, _ = run_model(tmp_path, tmp_path / "none.params", "+mode=sine", "+amplitude=1e-5",
                        "+frequency=1e8", "+stop_ps=1000")
    assert done.returncode != 0
    assert "cannot open the parameter file" in done.stdout + done.stderr


def test_model_output_is_zero_until_enabled_and_follows_the_bias(tmp_path):
    done, wave = run_model(tmp_path, TEST_PARAMS, "+mode=sine", "+amplitude=2e-5", "+frequency=1e8",
                           "+stop_ps=100000", "+enable_ps=20000")
    assert done.returncode == 0, done.stdout + done.stderr
    time, columns = bench.read_columns(wave, ["vout", "vcm"])
    assert np.all(columns["vout"][time < 20e-9] == 0) and np.all(columns["vcm"][time < 20e-9] == 0)
    # bias_tau is 10 ns: 63% of the common mode 10 ns after en
    assert np.interp(30e-9, time, columns["vcm"]) == pytest.approx(0.77 * (1 - math.exp(-1)), rel=0.02)


# Long records

import model_records as records  # noqa: E402


def test_prbs15_period_and_balance():
    bits = records.prbs15(2 * 32767)
    assert bits[:32767] == bits[32767:]
    assert sum(bits[:32767]) == 16384
    assert records.longest_run(bits[:32767 + 14]) == 15
    with pytest.raises(ValueError):
        records.prbs15(10, seed=0)


def test_limit_runs():
    bits = records.prbs15(5000)
    for longest in (2, 5, 9):
        limited = records.limit_runs(bits, longest)
        assert len(limited) == len(bits)
        assert records.longest_run(limited) == longest
    assert records.longest_run([1, 1, 0, 0, 0, 1]) == 3


def nrz(bits, delay=0.3e-9, gain=0.05, start=1e-9):
    """A smoothed NRZ output with its centre delayed by delay."""
    time = np.arange(0, start + (len(bits) + 3) * 1e-9, 10e-12)
    index = np.clip(((time - start - delay) // 1e-9).astype(int), 0, len(bits) - 1)
    levels = gain * (np.array(bits)[index] - 0.5)
    kernel = np.ones(100) / 100
    return time, np.convolve(levels, kernel, mode="same"), start


@pytest.mark.parametrize("delay", [0.2e-9, 0.7e-9])
def test_best_delay_and_errors(delay):
    bits = records.prbs15(200)
    time, vout, start = nrz(bits, delay)
    found, opening = records.best_delay(time, vout, bits, start)
    assert found == pytest.approx(delay, abs=0.15e-9)
    assert opening == pytest.approx(0.05, rel=0.05)
    assert records.count_errors(time, vout, bits, start, found) == 0
    # a swapped sign is every bit wrong
    assert records.count_errors(time, -vout, bits, start, found) == len(bits)


def test_errors_counted_where_the_output_is_wrong():
    bits = records.prbs15(200)
    time, vout, start = nrz(bits)
    wrong = records.samples(time, vout, bits, start, 0.3e-9)
    flipped = [1 - bit if index in (10, 50, 51) else bit for index, bit in enumerate(bits)]
    assert records.count_errors(time, vout, flipped, start, 0.3e-9) == 3
    assert wrong.shape == (200,)
    with pytest.raises(bench.BenchError, match="does not cover"):
        records.samples(time, vout, bits + [1] * 10, start, 0.3e-9)
    with pytest.raises(bench.BenchError, match="only ones"):
        records.best_delay(time, vout, [1] * 20, start)


def test_params_origin(tmp_path):
    assert records.params_origin(CASES / "readout_model_tt.params").startswith("Written by 'signoff sim")
    bare = tmp_path / "bare.params"
    bare.write_text("g1_gain = 1\n")
    with pytest.raises(bench.BenchError, match="no comment line"):
        records.params_origin(bare)


def test_reports_name_their_failures():
    rows = [(0.1, 12, 1000, 0.3e-9, -0.004), (2.0, 0, 1000, 0.3e-9, 0.05)]
    text = records.ber_report(rows, "tt run", "make model-ber", 1500, 500)
    assert "Bits were received wrong at 0.1 mVpp." in text
    assert "| 0.1             | 12     | 1000    | 1.20e-02" in text
    text = records.eye_report([(3, 0.3e-9, 0.05), (9, 0.3e-9, 0.001)], "tt run", "make model-eye", 2.0, 0.01, 3, "eye.png")
    assert "| 3            | 50.00            | yes" in text and "| 9            | 1.00             | no" in text
    assert "The longest run that keeps the eye open is 3 bits." in text


def test_stretched_runs():
    bits = records.prbs15(32767)
    for longest in (20, 32):
        stretched = records.pattern(bits, longest)
        assert records.longest_run(stretched) == longest
        # runs of 12 bits or less are kept
        assert len(stretched) == len(bits) + sum(longest - length for length in (13, 13, 14, 15))
    assert records.pattern(bits, 8) == records.limit_runs(bits, 8)
    assert records.stretch_runs([0, 1, 1, 1, 0], 5, shortest=3) == [0, 1, 1, 1, 1, 1, 0]


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="")
def test_ngspice_failed_measure_fails(tmp_path):
    deck = tmp_path / "meas.spice"
    deck.write_text("* failed measure\nr1 a 0 1k\nv1 a 0 pulse(0 1 1n 1n 1n 5n 20n)\n.control\ntran 0.1n 10n\n"
                    "meas tran never when v(a)=5 rise=1\n.endc\n.end\n")
    with pytest.raises(bench.BenchError):
        bench.ngspice(deck, tmp_path, "meas.log")


def test_centred_prbs15_holds_its_longest_runs_mid_record():
    bits = records.prbs15_centred(32767)
    assert sorted(bits) == sorted(records.prbs15(32767))
    assert records.longest_run(bits[500:]) == 15
    assert records.longest_run(bits[:16000]) < 13
