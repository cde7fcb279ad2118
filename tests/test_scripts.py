"""Known-answer tests of the measurement scripts."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import bits  # noqa: E402
import crossings_report  # noqa: E402
import compress  # noqa: E402
import prbs  # noqa: E402
import settle  # noqa: E402
import waveform  # noqa: E402


def write_wave(path, time, **columns):
    names = ["time", *columns]
    rows = np.column_stack([time, *columns.values()])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    return path


def run(script, *args):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / script), *map(str, args)], capture_output=True, text=True)


def figures(text):
    return {line.split("=")[0].strip(): float(line.split("=")[1]) for line in text.splitlines() if "=" in line}


# Waveform reader

def test_missing_file_fails(tmp_path):
    done = run("bits.py", tmp_path / "none.txt", "--window", "0:0:10", "--vin-pp", "2e-3")
    assert done.returncode != 0
    assert "cannot read" in done.stderr


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("time vout\n0 0\n1e-9 abc\n")
    done = run("bits.py", path, "--window", "0:0:1", "--vin-pp", "2e-3")
    assert done.returncode != 0
    assert "not a number" in done.stderr


def test_missing_column_fails(tmp_path):
    path = write_wave(tmp_path / "w.txt", np.arange(5.0), vin=np.zeros(5))
    with pytest.raises(waveform.WaveError, match="no column vout"):
        waveform.read(path, ["vout"])


# PRBS

def test_prbs7_period_and_balance():
    bits = prbs.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert bits[:8] == [1, 1, 1, 1, 1, 1, 1, 0]


def test_pwl_starts_at_the_mean():
    points = prbs.pwl_points(prbs.prbs7(127), [10.0], 1.0, 0.1)
    assert points[0][1] == pytest.approx(0.5 / 127)
    assert points[2] == (pytest.approx(10.1), 0.5)
    assert points[-1][1] == pytest.approx(0.5 / 127)


def test_burst_at_zero_and_its_subckt():
    points = prbs.pwl_points(prbs.prbs7(127), [0.0], 1.0, 0.1)
    assert points[0] == (0.0, pytest.approx(0.5 / 127))
    assert points[1] == (pytest.approx(0.1), 0.5)
    text = prbs.burst_subckt("burst", points)
    assert text.startswith(".subckt burst out ref start=0\n")
    assert "+ ) td={start}\n.ends burst\n" in text


def test_shuffled_levels_hold_their_ones_fraction():
    levels = prbs.shuffled_levels(2000, 0.6, -0.025, 0.025, 1)
    assert len(levels) == 2000
    assert levels.count(0.025) == 1200
    assert levels.count(-0.025) == 800
    assert levels == prbs.shuffled_levels(2000, 0.6, -0.025, 0.025, 1)
    assert levels != prbs.shuffled_levels(2000, 0.6, -0.025, 0.025, 2)
    assert prbs.shuffled_levels(10, 0.3, 0.0, 1.0, 5).count(1.0) == 3


def test_shuffled_levels_refuse_a_bad_fraction():
    with pytest.raises(ValueError):
        prbs.shuffled_levels(100, 1.5, 0.0, 1.0, 1)
    with pytest.raises(ValueError):
        prbs.shuffled_levels(0, 0.5, 0.0, 1.0, 1)


def test_shuffled_pattern_option_refuses_garbled_text(capsys):
    with pytest.raises(SystemExit):
        prbs.main(["--shuffled", "2000:0.6:-0.025"])
    with pytest.raises(SystemExit):
        prbs.main(["--shuffled", "2000:1.6:-0.025:0.025"])


def test_hold_pattern_is_the_generated_one(capsys):
    prbs.main(["--name", "hold_pattern", "--shuffled", "2000:0.6:-0.025:0.025", "--seed", "1"])
    written = capsys.readouterr().out
    assert written == (ROOT / "benches/hold_pattern.spice").read_text()


def test_pwl_bursts_must_not_overlap():
    with pytest.raises(ValueError, match="overlaps"):
        prbs.pwl_points(prbs.prbs7(10), [10.0, 15.0], 1.0, 0.1)


# Bit checker

def stream(bits_list, start_ns, delay_ns, swing, offset=0.0, step_at_ns=None, step=0.0, length_ns=None):
    """An NRZ output with the given delay, offset and an optional baseline step."""
    time = np.arange(0.0, length_ns or start_ns + len(bits_list) + 5.0, 0.01)
    index = np.floor((time - start_ns - delay_ns)).astype(int)
    level = np.where((index >= 0) & (index < len(bits_list)),
                     np.array(bits_list + [0])[np.clip(index, 0, len(bits_list))] - 0.5, 0.0)
    out = swing * level + offset
    if step_at_ns is not None:
        out = out + np.where(time >= step_at_ns, step, 0.0)
    return time, out


def test_clean_stream_has_no_errors():
    pattern = prbs.prbs7(381)
    time, out = stream(pattern, 20.0, 0.37, 0.08)
    centres, expected = bits.counted_bits([(20.0, 254, 127)], 1.0)
    errors, delay, mean, threshold = bits.check(time, out, centres, expected, 2e-3, 1.0, 2.0)
    assert errors == 0
    assert delay == pytest.approx(0.37, abs=0.05)
    assert threshold == pytest.approx(2e-3 * 19.953 / 4, rel=1e-3)


def test_inverted_stream_fails_every_bit():
    pattern = prbs.prbs7(381)
    time, out = stream(pattern, 20.0, 0.2, -0.08)
    centres, expected = bits.counted_bits([(20.0, 254, 127)], 1.0)
    errors, *_ = bits.check(time, out, centres, expected, 2e-3, 1.0, 0.9)
    assert errors >= 60


def test_half_swing_fails_and_double_passes():
    # 26 dB of 2 mVpp is 39.9 mVpp; a bit needs 10 mV beyond zero
    pattern = prbs.prbs7(381)
    centres, expected = bits.counted_bits([(20.0, 254, 127)], 1.0)
    time, small = stream(pattern, 20.0, 0.3, 0.019)
    assert bits.check(time, small, centres, expected, 2e-3, 1.0, 2.0)[0] == 127
    time, large = stream(pattern, 20.0, 0.3, 0.04)
    assert bits.check(time, large, centres, expected, 2e-3, 1.0, 2.0)[0] == 0


# The counted bits hold 64 ones and 63 zeros. With 20 mV of peak and a 10 mV margin,
# an offset of 15 mV pushes every bit on the offset's far side inside the margin.
@pytest.mark.parametrize("offset, errors", [(0.015, 63), (-0.015, 64), (0.005, 0), (-0.005, 0)])
def test_offset_decided_at_zero(offset, errors):
    pattern = prbs.prbs7(381)
    centres, expected = bits.counted_bits([(20.0, 254, 127)], 1.0)
    time, out = stream(pattern, 20.0, 0.3, 0.04, offset=offset)
    found, delay, mean, threshold = bits.check(time, out, centres, expected, 2e-3, 1.0, 2.0)
    assert found == errors
    assert mean == pytest.approx(offset + 0.02 / 127, abs=1e-6)


def test_offset_from_the_command_line(tmp_path):
    pattern = prbs.prbs7(381)
    time, out = stream(pattern, 20.0, 0.3, 0.04, offset=-0.012)
    path = write_wave(tmp_path / "w.txt", time * 1e-9, vout=out)
    done = run("bits.py", path, "--window", "20:254:127", "--vin-pp", "2e-3")
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)
    assert result["errors"] == 64
    assert result["errors_mean_mv"] == pytest.approx(-11.84, abs=0.01)


def test_baseline_step_in_counted_bits_gives_errors():
    # The step lifts the zeros of the second half to +30 mV
    pattern = prbs.prbs7(381)
    centres, expected = bits.counted_bits([(20.0, 254, 127)], 1.0)
    time, out = stream(pattern, 20.0, 0.3, 0.04, step_at_ns=20.0 + 254 + 64, step=0.05)
    errors, *_ = bits.check(time, out, centres, expected, 2e-3, 1.0, 2.0)
    assert errors == pattern[254 + 64:].count(0)


def test_baseline_step_in_lead_in_is_an_offset():
    pattern = prbs.prbs7(381)
    centres, expected = bits.counted_bits([(20.0, 254, 127)], 1.0)
    time, out = stream(pattern, 20.0, 0.3, 0.04, step_at_ns=100.0, step=0.05)
    assert bits.check(time, out, centres, expected, 2e-3, 1.0, 2.0)[0] == 63
    time, out = stream(pattern, 20.0, 0.3, 0.04, step_at_ns=100.0, step=-0.05)
    assert bits.check(time, out, centres, expected, 2e-3, 1.0, 2.0)[0] == 64


def test_ready_low_makes_counted_bits_wrong(tmp_path):
    pattern = prbs.prbs7(381)
    time, out = stream(pattern, 20.0, 0.3, 0.08)
    ready = np.where(time > 20.0 + 254 + 100, 1.8, 0.0)
    path = write_wave(tmp_path / "w.txt", time * 1e-9, vout=out, ready=ready)
    done = run("bits.py", path, "--ready", "ready", "--window", "20:254:127", "--vin-pp", "2e-3")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["errors"] == 100


def test_short_waveform_fails(tmp_path):
    pattern = prbs.prbs7(381)
    time, out = stream(pattern, 20.0, 0.3, 0.08, length_ns=300.0)
    path = write_wave(tmp_path / "w.txt", time * 1e-9, vout=out)
    done = run("bits.py", path, "--window", "20:254:127", "--vin-pp", "2e-3")
    assert done.returncode != 0
    assert "before the last counted bit" in done.stderr


def test_windows_file_and_detector_swing(tmp_path):
    pattern = prbs.prbs7(381)
    time, out = stream(pattern, 20.0, 0.3, 0.08)
    _, voc = stream(pattern, 20.0, 0.0, 2e-3)
    path = write_wave(tmp_path / "w.txt", time * 1e-9, vout=out, voc=voc)
    (tmp_path / "windows.txt").write_text("window 20 254 127\n")
    done = run("bits.py", path, "--windows", tmp_path / "windows.txt", "--vin", "voc", "--vin-pp", "2e-3")
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)
    assert result["errors"] == 0
    assert result["errors_window0_vin_mvpp"] == pytest.approx(2.0, rel=1e-3)


@pytest.mark.parametrize("swing", [1e-3, 4e-3, -2e-3])
def test_detector_swing_off_its_value_fails(tmp_path, swing):
    pattern = prbs.prbs7(381)
    time, out = stream(pattern, 20.0, 0.3, 0.08)
    _, voc = stream(pattern, 20.0, 0.0, swing)
    path = write_wave(tmp_path / "w.txt", time * 1e-9, vout=out, voc=voc)
    done = run("bits.py", path, "--window", "20:254:127", "--vin", "voc", "--vin-pp", "2e-3")
    assert done.returncode != 0
    assert "detector swing" in done.stderr


def test_swing_taken_per_window_in_either_order():
    pattern = prbs.prbs7(381)
    time = np.arange(0.0, 900.0, 0.01)
    _, first = stream(pattern, 20.0, 0.0, 2e-3, length_ns=900.0)
    _, second = stream(pattern, 500.0, 0.0, 1e-3, length_ns=900.0)
    voc = first + second
    windows = [(20.0, 254, 127), (500.0, 254, 127)]
    assert bits.source_swing(time, voc, windows, 1.0) == pytest.approx([2e-3, 1e-3], rel=1e-3)
    assert bits.source_swing(time, voc, windows[::-1], 1.0) == pytest.approx([1e-3, 2e-3], rel=1e-3)


@pytest.mark.parametrize("text", ["", "window 20 254\n", "win 20 254 127\n", "window 20 x 127\n", "window 20 254 0\n"])
def test_garbled_windows_file_fails(tmp_path, text):
    (tmp_path / "windows.txt").write_text(text)
    with pytest.raises(waveform.WaveError):
        bits.read_windows(tmp_path / "windows.txt")


def test_missing_windows_file_fails(tmp_path):
    with pytest.raises(waveform.WaveError, match="cannot read"):
        bits.read_windows(tmp_path / "none.txt")


# Burst recovery

def burst_record(tmp_path, delay_ns=0.4, offset=0.0, offset_bits=0, burst_pp=0.05, windows="window 20 100 400\n"):
    """A clipped output during 100 burst bits, then 20 mV of peak for the 400 data bits,
    with an offset on the first offset_bits of them."""
    levels = np.array(prbs.segment_levels([(100, 0.0, burst_pp), (400, -0.001, 0.001)]))
    time = np.arange(0.0, 525.0, 0.01)
    source = np.floor(time - 20.0).astype(int)
    voc = np.where((source >= 0) & (source < 500), levels[np.clip(source, 0, 499)], 0.0)
    bit = np.floor(time - 20.0 - delay_ns).astype(int)
    level = levels[np.clip(bit, 0, 499)]
    vout = np.where(bit < 100, np.where(level > 0, 0.4, -0.4), 20.0 * level)
    vout = np.where((bit >= 100) & (bit < 100 + offset_bits), vout + offset, vout)
    vout = np.where((bit < 0) | (bit >= 500), 0.0, vout)
    path = write_wave(tmp_path / "burst_wave.txt", time * 1e-9, vout=vout, voc=voc)
    (tmp_path / "burst_windows.txt").write_text(windows)
    return path


def run_burst(tmp_path, path, *extra):
    return run("burst.py", path, "--windows", tmp_path / "burst_windows.txt", "--vin-pp", "2e-3", "--burst-pp", "50e-3", *extra)


def test_burst_without_wrong_bits_gives_zero(tmp_path):
    done = run_burst(tmp_path, burst_record(tmp_path))
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)
    assert result["recovery_ns"] == 0
    assert result["wrong_bits"] == 0
    assert result["delay_ns"] == pytest.approx(0.4, abs=0.05)
    assert result["burst_vin_mvpp"] == pytest.approx(50.0, rel=1e-3)
    assert result["data_vin_mvpp"] == pytest.approx(2.0, rel=1e-3)


# Data bit 33 is a one and bit 39 a zero, so a low baseline over the first 34 bits
# ends its wrong ones at 34 ns and a high one over the first 40 its wrong zeros at 40 ns
@pytest.mark.parametrize("offset, offset_bits, wanted", [(-0.05, 34, 1), (0.05, 40, 0)])
def test_burst_recovery_ends_at_the_last_wrong_bit(tmp_path, offset, offset_bits, wanted):
    data = prbs.prbs7(500)[100:]
    assert data[offset_bits - 1] == wanted
    done = run_burst(tmp_path, burst_record(tmp_path, offset=offset, offset_bits=offset_bits))
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)
    assert result["recovery_ns"] == offset_bits
    assert result["wrong_bits"] == data[:offset_bits].count(wanted)


@pytest.mark.parametrize("offset_bits", [400, 300])
def test_burst_record_still_wrong_at_its_end_fails(tmp_path, offset_bits):
    done = run_burst(tmp_path, burst_record(tmp_path, offset=-0.05, offset_bits=offset_bits))
    assert done.returncode != 0
    assert "still wrong" in done.stderr
    assert "recovery_ns" not in done.stdout


def test_burst_of_the_wrong_swing_fails(tmp_path):
    done = run_burst(tmp_path, burst_record(tmp_path, burst_pp=0.025))
    assert done.returncode != 0
    assert "burst swing" in done.stderr


@pytest.mark.parametrize("windows", ["window 20 100 400\nwindow 600 100 400\n", "window 20 0 400\n", "window 20 100\n"])
def test_burst_needs_one_window_with_a_burst(tmp_path, windows):
    done = run_burst(tmp_path, burst_record(tmp_path, windows=windows))
    assert done.returncode != 0
    assert "recovery_ns" not in done.stdout


def test_burst_missing_or_garbled_wave_fails(tmp_path):
    path = burst_record(tmp_path)
    done = run_burst(tmp_path, tmp_path / "none.txt")
    assert done.returncode != 0
    assert "cannot read" in done.stderr
    lines = path.read_text().splitlines()
    lines[2000] = lines[2000].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    done = run_burst(tmp_path, path)
    assert done.returncode != 0
    assert "not a number" in done.stderr
    assert "recovery_ns" not in done.stdout


# Compression

def compressing_wave(gain, clip, amplitudes, freq=200e6, step_ns=50.0, offset=0.0):
    time = np.arange(0.0, step_ns * len(amplitudes) * 1e-9, 1e-11)
    amplitude = np.array(amplitudes)[np.minimum((time * 1e9 // step_ns).astype(int), len(amplitudes) - 1)]
    vin = amplitude * np.sin(2 * np.pi * freq * time)
    vout = clip * np.tanh(gain * vin / clip) + offset
    return time, vin, vout


def tanh_one_db_output(gain, clip):
    """Output peak-to-peak of a tanh limiter's fundamental at 1 dB compression, by a fine sweep."""
    x = np.linspace(0, 2 * np.pi, 4096, endpoint=False)
    for amplitude in np.linspace(1e-4, 3 * clip / gain, 30000):
        fundamental = 2 * np.mean(clip * np.tanh(gain * amplitude * np.sin(x) / clip) * np.sin(x))
        if 20 * np.log10(fundamental / (gain * amplitude)) <= -1.0:
            return 2 * fundamental
    raise AssertionError("no 1 dB point")


def test_compression_known_answer(tmp_path):
    amplitudes = list(np.geomspace(1e-3, 30e-3, 16))
    time, vin, vout = compressing_wave(25.0, 0.3, amplitudes, offset=0.012)
    path = write_wave(tmp_path / "w.txt", time, vin=vin, vout=vout)
    done = run("compress.py", path, "--first-ns", 0, "--step-ns", 50, "--steps", 16)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["op1db_mvppd"] == pytest.approx(1e3 * tanh_one_db_output(25.0, 0.3), rel=0.03)
    assert found["out_offset_mv"] == pytest.approx(12.0, abs=0.5)


def test_compression_sign_of_offset(tmp_path):
    amplitudes = list(np.geomspace(1e-3, 30e-3, 16))
    time, vin, vout = compressing_wave(25.0, 0.3, amplitudes, offset=-0.02)
    path = write_wave(tmp_path / "w.txt", time, vin=vin, vout=vout)
    found = figures(run("compress.py", path, "--first-ns", 0, "--step-ns", 50, "--steps", 16).stdout)
    assert found["out_offset_mv"] == pytest.approx(-20.0, abs=0.5)


def test_compression_not_reached_fails(tmp_path):
    time, vin, vout = compressing_wave(25.0, 3.0, [1e-3, 2e-3, 4e-3, 8e-3])
    path = write_wave(tmp_path / "w.txt", time, vin=vin, vout=vout)
    done = run("compress.py", path, "--first-ns", 0, "--step-ns", 50, "--steps", 4)
    assert done.returncode != 0
    assert "never fell by 1 dB" in done.stderr
    assert "op1db_mvppd" not in done.stdout


def test_compression_short_wave_fails(tmp_path):
    time, vin, vout = compressing_wave(25.0, 0.3, [1e-3, 2e-3])
    path = write_wave(tmp_path / "w.txt", time, vin=vin, vout=vout)
    done = run("compress.py", path, "--first-ns", 0, "--step-ns", 50, "--steps", 4)
    assert done.returncode != 0


# Settling

def supply(time, events, final, tau):
    """A current that restarts from zero at each event and settles exponentially."""
    current = np.zeros_like(time)
    for begin, end in zip(events, events[1:] + [time[-1] + 1]):
        inside = (time >= begin) & (time < end)
        current[inside] = final * (1 - np.exp(-(time[inside] - begin) / tau))
    return -current


def test_settle_known_answer():
    time = np.linspace(0, 4e-6, 40001)
    current = supply(time, [0.0], 21e-3, 0.1e-6)
    settled, final = settle.settle_time(time, current, 0.0, 4e-6, 0.02)
    assert settled == pytest.approx(0.1e-6 * np.log(50), rel=0.02)
    assert final == pytest.approx(21e-3, rel=1e-3)


def enable_run(taus):
    """A 10 ns ramp, then en low at 4 us and high again at 5 us, settling with each tau in turn."""
    time = np.linspace(0, 9e-6, 90001)
    vsupply = np.clip(time / 10e-9, 0, 1) * 1.8
    enable = np.where((time >= 4e-6) & (time < 5e-6), 0.0, vsupply)
    current = np.where(time < 4e-6, supply(time, [0.0], 21e-3, taus[0]),
                       np.where(time < 5e-6, -1e-6, supply(time - 5e-6, [0.0], 21e-3, taus[1])))
    return time, current, vsupply, enable


def test_settle_windows_from_the_ramp_and_en():
    time, _, vsupply, enable = enable_run((0.1e-6, 0.1e-6))
    spans = settle.windows(time, vsupply, enable)
    assert len(spans) == 2
    assert spans[0][0] == pytest.approx(9.9e-9, abs=2e-10)
    assert spans[0][1] == pytest.approx(4e-6, abs=2e-10)
    assert spans[1] == (pytest.approx(5e-6, abs=2e-10), pytest.approx(9e-6))


def test_settle_picks_the_worst_window_in_either_order(tmp_path):
    for taus in ((0.1e-6, 0.3e-6), (0.3e-6, 0.1e-6)):
        time, current, vsupply, enable = enable_run(taus)
        path = write_wave(tmp_path / "w.txt", time, isupply=current, vsupply=vsupply, enable=enable)
        done = run("settle.py", path, "--min-final-ma", 10.6)
        assert done.returncode == 0, done.stderr
        assert figures(done.stdout)["settle_us"] == pytest.approx(0.3 * np.log(50), rel=0.02)


def test_dead_bias_prints_no_settling_time(tmp_path):
    time = np.linspace(0, 4e-6, 4001)
    path = write_wave(tmp_path / "w.txt", time, isupply=np.full_like(time, -50e-6), vsupply=np.full_like(time, 1.8),
                      enable=np.full_like(time, 1.8))
    done = run("settle.py", path, "--min-final-ma", 10.6)
    assert done.returncode == 0
    assert "settle_us" not in done.stdout
    assert "did not start" in done.stdout


def test_settle_missing_file_fails(tmp_path):
    done = run("settle.py", tmp_path / "none.txt", "--min-final-ma", 10.6)
    assert done.returncode != 0
    assert "settle_us" not in done.stdout


# Noise contributors

import noise_top  # noqa: E402


def test_noise_contributors_sorted_and_referred():
    text = ("onoise_r.xdut.r1 = 2.0e-08\nonoise_r.xdut.r1_thermal = 2.0e-08\n"
            "onoise.m.xdut.m1 = 4.0e-08\nonoise.m.xdut.m1.id = 3.0e-08\nonoise.m.xdut.m1.1overf = 2.6e-08\n"
            "onoise_spectrum = 4.5e-08\nvoc_gain 20\n")
    found, gain = noise_top.contributions(text)
    assert found == {"r.xdut.r1": 2e-8, "m.xdut.m1": 4e-8}
    assert gain == 20


def test_noise_listing_in_both_orders(tmp_path):
    for first, second in (("a", "b"), ("b", "a")):
        path = tmp_path / "detail.txt"
        values = {"a": 1e-8, "b": 3e-8}
        path.write_text(f"onoise_{first} = {values[first]}\nonoise_{second} = {values[second]}\nvoc_gain 10\n")
        done = run("noise_top.py", path)
        assert done.returncode == 0, done.stderr
        lines = [line.split() for line in done.stdout.splitlines()[1:]]
        assert [line[0] for line in lines] == ["b", "a"]
        assert float(lines[0][1]) == pytest.approx(3.0)


def test_noise_without_gain_fails(tmp_path):
    path = tmp_path / "detail.txt"
    path.write_text("onoise_a = 1e-8\n")
    done = run("noise_top.py", path)
    assert done.returncode != 0
    assert "voc_gain" in done.stderr


def test_noise_missing_file_fails(tmp_path):
    done = run("noise_top.py", tmp_path / "none.txt")
    assert done.returncode != 0


# Noise sensitivity to the flicker fit

import noise_sensitivity  # noqa: E402

MODEL_FILE = """* two low-threshold bins and one regular
.subckt  sky130_fd_pr__nfet_01v8_lvt  d g s b  mult=1
.model nlowvt_model.1 nmos
+ level = 54 noia = 9E41
+ noib = 1E27 noic = 8E11 em = 4.1E7
+ af = 1 ef = 1.2 kf = 0
+ lintnoi = -3E-7 tnoia = 2.5E7
.model nlowvt_model.2 nmos
+ level = 54 noia = 9E41 noib = 1E27 noic = 8E11 em = 4.1E7 ef = 1.2 lintnoi = -3E-7 tnoia = 2.5E7
.ends sky130_fd_pr__nfet_01v8_lvt
.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
.model nshort_model.1 nmos
+ noia = 2.5E42 noib = 0 noic = 0 em = 4.1E7 ef = 0.84 lintnoi = -1E-7
.ends sky130_fd_pr__nfet_01v8
"""


def test_flicker_fit_of_each_device():
    low, cards = noise_sensitivity.flicker_fit(MODEL_FILE, noise_sensitivity.LOW)
    assert cards == 2
    assert low == {"noia": 9e41, "noib": 1e27, "noic": 8e11, "em": 4.1e7, "ef": 1.2, "lintnoi": -3e-7}
    regular, cards = noise_sensitivity.flicker_fit(MODEL_FILE, noise_sensitivity.REGULAR)
    assert cards == 1
    assert regular["ef"] == 0.84 and regular["noia"] == 2.5e42


@pytest.mark.parametrize("old, new", [("ef = 1.2 lintnoi", "ef = 1.1 lintnoi"), ("ef = 1.2 lintnoi", "lintnoi")])
def test_flicker_fit_must_be_the_same_in_every_bin(old, new):
    with pytest.raises(waveform.WaveError):
        noise_sensitivity.flicker_fit(MODEL_FILE.replace(old, new), noise_sensitivity.LOW)


def test_changed_fit_reaches_only_the_named_device():
    fit = {"noia": 1e40, "noib": 2e26, "noic": 3e11, "em": 5e7, "ef": 1.0, "lintnoi": -2e-7}
    text = noise_sensitivity.with_fit(MODEL_FILE, noise_sensitivity.LOW, fit)
    assert noise_sensitivity.flicker_fit(text, noise_sensitivity.LOW)[0] == pytest.approx(fit)
    assert noise_sensitivity.flicker_fit(text, noise_sensitivity.REGULAR) == \
        noise_sensitivity.flicker_fit(MODEL_FILE, noise_sensitivity.REGULAR)
    assert text.count("tnoia = 2.5E7") == 2


def test_one_over_f_keeps_the_density_at_its_frequency():
    low, _ = noise_sensitivity.flicker_fit(MODEL_FILE, noise_sensitivity.LOW)
    changed = noise_sensitivity.one_over_f(low, 1e4)
    assert changed["ef"] == 1.0
    assert changed["em"] == low["em"] and changed["lintnoi"] == low["lintnoi"]
    for key in ("noia", "noib", "noic"):
        assert changed[key] / 1e4 == pytest.approx(low[key] / 1e4 ** 1.2)
        assert (changed[key] / 1e8) / (low[key] / 1e8 ** 1.2) == pytest.approx(10 ** 0.8)


def noise_run(folder, vn="3.41", lines=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text(f"gain from voc at 100 MHz 50\nvn_nv = {vn}\n")
    detail = lines if lines is not None else [
        "frequency = 1.0000000000e+08",
        "onoise.m.xdut.xftd.x6.msky130_fd_pr__nfet_01v8_lvt = 9.0e-09",
        "onoise.m.xdut.xftd.x6.msky130_fd_pr__nfet_01v8_lvt.1overf = 3.0e-09",
        "onoise.m.xdut.xftd.x6.msky130_fd_pr__nfet_01v8_lvt.id = 8.0e-09",
        "onoise.m.xdut.xg1.x1.msky130_fd_pr__nfet_01v8_lvt.1overf = 4.0e-09",
        "onoise.m.xdut.xftd.x9.msky130_fd_pr__nfet_01v8.1overf = 7.0e-09",
        "onoise_spectrum = 1.7e-07",
        "voc_gain 50",
    ]
    (folder / "noise_detail.txt").write_text("\n".join(detail) + "\n")
    return folder


def test_noise_figures_known_answer(tmp_path):
    vn, flicker, frequency = noise_sensitivity.noise_figures(noise_run(tmp_path / "tt"))
    assert vn == 3.41
    assert flicker == pytest.approx(0.1)
    assert frequency == 1e8


@pytest.mark.parametrize("vn, lines", [("", None), ("3.41", ["frequency = 1e8", "voc_gain 50"]),
                                       ("3.41", ["onoise.m.x.msky130_fd_pr__nfet_01v8_lvt.1overf = 1e-9"])])
def test_noise_figures_refuse_a_garbled_run(tmp_path, vn, lines):
    with pytest.raises(waveform.WaveError):
        noise_sensitivity.noise_figures(noise_run(tmp_path / "tt", vn, lines))


def test_noise_figures_of_a_missing_run_fail(tmp_path):
    with pytest.raises(waveform.WaveError):
        noise_sensitivity.noise_figures(tmp_path / "none")


@pytest.mark.parametrize("deck", ["* no models\n", ".include /kit/models_fet.spice\n.include /kit/models_fet.spice\n"])
def test_run_deck_needs_one_model_file(deck):
    with pytest.raises(waveform.WaveError):
        noise_sensitivity.kit_models(deck)


def test_document_takes_the_worst_corner_in_either_order():
    fits = (noise_sensitivity.flicker_fit(MODEL_FILE, noise_sensitivity.LOW)[0],
            noise_sensitivity.flicker_fit(MODEL_FILE, noise_sensitivity.REGULAR)[0])
    results = {("a", "kit"): (3.0, 0.1, 1e8), ("a", "one_over_f"): (3.01, 0.25, 1e8), ("a", "regular"): (3.4, 1.9, 1e8),
               ("b", "kit"): (3.4, 0.1, 1e8), ("b", "one_over_f"): (3.41, 0.25, 1e8), ("b", "regular"): (3.9, 1.9, 1e8)}
    runs = [("a", Path("build/signoff/readout.sim.noise/spec/noise/a")),
            ("b", Path("build/signoff/crossings.sim.noise/spec/noise/b"))]
    for order in (runs, runs[::-1]):
        text = noise_sensitivity.document(results, fits, 1e4, order, "abc", "make noise-sensitivity")
        # 3.5^2 - 3.4^2 = 0.69 nV^2/Hz over 0.01 of flicker power
        assert "At b the margin to the specification's 3.5 nV/rtHz is 0.69 nV^2/Hz" in text
        assert "up to 70 times the kit's fit" in text
        assert "regular-threshold fit gives 3.90 nV/rtHz, over the limit." in text
        assert "``signoff sim signoff/crossings.toml noise --corner b``" in text


# Crossings report


def test_crossings_report_known_table(tmp_path):
    (tmp_path / "tb_a.fast.log").write_text("noise line\nzeta = 2.5\nalpha = -1e-3\nalpha = 4\n")
    (tmp_path / "tb_a.slow.log").write_text("alpha = 3\n")
    table = crossings_report.collect(sorted(tmp_path.glob("*.log")))
    assert table == {"tb_a": {"fast": {"zeta": 2.5, "alpha": 4.0}, "slow": {"alpha": 3.0}}}
    text = crossings_report.render(table, "make crossings")
    assert "   * - alpha\n     - 4\n     - 3\n   * - zeta\n     - 2.5\n     - none\n" in text


@pytest.mark.parametrize("name, text", [("tb_a.fast.log", "ngspice error only\n"), ("tb_a.log", "alpha = 1\n")])
def test_crossings_report_refuses_a_log_without_figures_or_a_corner(tmp_path, name, text):
    (tmp_path / name).write_text(text)
    with pytest.raises(crossings_report.ReportError):
        crossings_report.collect([tmp_path / name])


def test_crossings_report_missing_log_fails(tmp_path):
    with pytest.raises(crossings_report.ReportError, match="cannot read"):
        crossings_report.collect([tmp_path / "tb_a.fast.log"])
