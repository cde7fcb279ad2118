"""The bench detector model against the responsivity equations, run in ngspice."""

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "detector_response.spice"

# Channel of the bench model, typed in from benches/detector.spice
VTH, NVT, VG0, RCH0, ISAT0 = 0.3, 0.04, 0.4, 300.0, 6.25e-6


def softplus_vov(vg):
    return NVT * math.log1p(math.exp((vg - VTH) / NVT))


def open_drain(vg, step=1e-5):
    """Equation (2): d ln(gch)/dVg, with gch following the soft overdrive, by a central difference."""
    return (math.log(softplus_vov(vg + step)) - math.log(softplus_vov(vg - step))) / (2 * step)


def isat(vg):
    return ISAT0 * (softplus_vov(vg) / softplus_vov(VG0)) ** 2


def simulate(tmp_path, vgate, idrive):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH, so the detector model cannot be checked"
    deck = tmp_path / "detector_response.spice"
    text = DECK.read_text().replace("../../benches/", f"{ROOT}/benches/")
    text = re.sub(r"\.param vgate=\S+ idrive=\S+", f".param vgate={vgate} idrive={idrive}", text)
    deck.write_text(text)
    done = subprocess.run([ngspice, "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    values = dict(re.findall(r"^(response|ratio|channel) (\S+)$", done.stdout, re.M))
    assert set(values) == {"response", "ratio", "channel"}, done.stdout
    return {name: float(value) for name, value in values.items()}


@pytest.mark.parametrize("vgate", [0.2, 0.4, 0.8])
def test_open_drain_follows_equation_2(tmp_path, vgate):
    result = simulate(tmp_path, vgate, 0)
    assert result["response"] == pytest.approx(open_drain(vgate), rel=1e-3)


def test_open_drain_stays_finite_below_threshold(tmp_path):
    # Below threshold d ln(gch)/dVg tends to 1/nvt, 25 per volt
    assert simulate(tmp_path, 0.1, 0)["response"] == pytest.approx(1 / NVT, rel=0.01)


@pytest.mark.parametrize("vgate", [0.35, 0.4, 0.5])
def test_current_driven_doubles_at_half_isat(tmp_path, vgate):
    result = simulate(tmp_path, vgate, 0.5 * isat(vgate))
    assert result["ratio"] == pytest.approx(0.5, rel=1e-3)
    assert result["response"] == pytest.approx(2 * open_drain(vgate), rel=1e-3)


def test_isat_follows_the_square_of_the_overdrive(tmp_path):
    # The same current is a quarter of isat where the overdrive has doubled
    vgate = VTH + NVT * math.log(math.expm1(2 * softplus_vov(VG0) / NVT))
    assert softplus_vov(vgate) == pytest.approx(2 * softplus_vov(VG0), rel=1e-9)
    result = simulate(tmp_path, vgate, ISAT0)
    assert result["ratio"] == pytest.approx(0.25, rel=1e-3)


def test_channel_resistance_and_current_sign(tmp_path):
    # Current into det raises det above voc by id times rch, 300 ohm at 0.4 V
    result = simulate(tmp_path, VG0, 3e-6)
    assert result["channel"] == pytest.approx(3e-6 * RCH0, rel=1e-3)
    assert result["ratio"] > 0


def test_current_out_of_det_is_clipped_to_open_drain(tmp_path):
    result = simulate(tmp_path, VG0, -3e-6)
    assert result["response"] == pytest.approx(open_drain(VG0), rel=1e-3)
