"""Known-answer tests of the logic bench's bit slicer and detector scaling, with a stand-in model."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PARAMS = CASES / "logic_model.params"
STUB = CASES / "logic_model_stub.sv"
SOURCES = [ROOT / "tb" / "readout_tb.sv", ROOT / "tb" / "readout_rules.sv", ROOT / "rtl" / "readout_ctrl.sv"]

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")

# Detector of tests/cases/logic_model.params, as benches/detector.spice computes it
VTH, NVT, VG, ISAT0, IDET = 0.3, 0.04, 0.4, 6.25e-6, 3.07e-6
VOV = NVT * math.log(1 + math.exp((VG - VTH) / NVT))
RESPONSIVITY = 1 / (1 + math.exp((VTH - VG) / NVT)) / VOV
RATIO = IDET / ISAT0

# A quarter of the 26 dB swing of 2 mVpp is 9.98 mV, and a flat gain G gives bits
# about G mV either side of zero, once the stand-in has taken off the mean
PASSING_GAIN = 12.0
FAILING_GAIN = 8.0


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    path = tmp_path_factory.mktemp("logic") / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "tb"), f'-DMODEL_PARAMS="{PARAMS}"', "-o", str(path), *map(str, SOURCES), str(STUB)],
                   check=True)
    return path


def run(bench, gain, responsivity=RESPONSIVITY, ratio=RATIO):
    done = subprocess.run(["vvp", "-n", str(bench), f"+stub_gain={gain}", f"+stub_responsivity={responsivity}",
                           f"+stub_ratio={ratio}"], capture_output=True, text=True, timeout=120)
    counts = {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)$", done.stdout, re.M)}
    return done, counts


def test_scaling_known_answer(bench):
    done, _ = run(bench, PASSING_GAIN)
    line = re.search(r"responsivity ([\d.]+) /V, id/isat ([\d.]+), incident ([\d.e+-]+) V\^2 open-drain "
                     r"and ([\d.e+-]+) current-driven, latency ([\d.]+) ns", done.stdout)
    assert line, done.stdout
    responsivity, ratio, open_drain, driven, latency = map(float, line.groups())
    assert responsivity == pytest.approx(8.959, abs=1e-3)
    assert ratio == pytest.approx(0.491, abs=1e-3)
    assert open_drain == pytest.approx(2e-3 / 8.9587, rel=1e-3)
    assert driven == pytest.approx(2e-3 * (1 - 0.4912) / 8.9587, rel=1e-3)
    assert latency == pytest.approx(0.233, abs=1e-3)


def test_clean_chain_passes(bench):
    done, counts = run(bench, PASSING_GAIN)
    assert done.returncode == 0, done.stdout[-2000:]
    assert counts["bench_failures"] == 0
    assert counts["bits_wrong"] == 0
    assert counts["bits_counted"] >= 2000


def test_small_swing_fails_every_bit(bench):
    done, counts = run(bench, FAILING_GAIN)
    assert done.returncode != 0
    assert counts["bits_wrong"] == counts["bits_counted"] > 0
    assert counts["bench_failures"] == counts["bits_wrong"]


def test_inverted_output_fails_every_bit(bench):
    done, counts = run(bench, -PASSING_GAIN)
    assert done.returncode != 0
    assert counts["bits_wrong"] == counts["bits_counted"] > 0


def test_weak_current_driven_mode_is_seen(bench):
    # A chain with a current-driven gain of 1/2 instead of 1/(1 - id/isat) swings about
    # a quarter as much in that mode, so only the current-driven bits fail
    done, counts = run(bench, PASSING_GAIN * 1.2, ratio=-1.0)
    assert done.returncode != 0
    assert 0 < counts["bits_wrong"] < counts["bits_counted"]


def test_missing_parameter_file_fails(tmp_path):
    path = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "tb"), f'-DMODEL_PARAMS="{tmp_path / "none.params"}"', "-o", str(path),
                    *map(str, SOURCES), str(STUB)], check=True)
    done, counts = run(path, PASSING_GAIN)
    assert done.returncode != 0
    assert "bench_failures" not in counts


CRASHING_MODEL = """`timescale 1ps / 1ps
module readout_model #(parameter string PARAMS = "", parameter int SEED = 1)
  (input real incident, input logic en, input logic en_idet, output real outp, output real outn);
  initial begin
    outp = 0.0;
    outn = 0.0;
    #1000000 $fatal(1, "model stopped");
  end
endmodule
"""


def test_crashed_model_prints_no_figure(tmp_path):
    crash = tmp_path / "crash_model.sv"
    crash.write_text(CRASHING_MODEL)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), MODEL_SOURCE=str(crash), MODEL_PARAMS=str(PARAMS))
    done = subprocess.run(["sh", str(ROOT / "tb" / "run_logic.sh")], capture_output=True, text=True, env=environment,
                          timeout=300)
    assert done.returncode != 0
    assert "model stopped" in done.stderr
    assert "failures =" not in done.stdout
