# ----------------------------------------------------------------------------
# test_measure.py    Command-line figures for bench post steps
# ----------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

import pytest

from loupe.measure import main, spice_number

ROOT = Path(__file__).resolve().parent.parent
LINE = re.compile(r"^(\w+) = (\S+)$")


def figures(capsys, argv):
    assert main(argv) == 0
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        match = LINE.match(line)
        assert match, f"not a figure line: {line!r}"
        printed[match.group(1)] = float(match.group(2))
    return printed


# --- Kinds ------------------------------------------------------------------

def test_pulse(capsys, cases):
    printed = figures(capsys, ["pulse", str(cases / "pulse_positive.txt"), "--vector", "v(shaper)",
                               "--polarity", "positive", "--injection-time", "200n", "--charge", "2000"])

    assert printed["peaking_ns"] == pytest.approx(250, abs=1)
    assert printed["gain_uv_per_e"] == pytest.approx(30, rel=1e-3)
    assert printed["amplitude_mv"] == pytest.approx(60, rel=1e-3)


def test_pulse_prefix_and_negative(capsys, cases):
    printed = figures(capsys, ["pulse", str(cases / "pulse_negative.txt"), "--vector", "y1",
                               "--polarity", "negative", "--injection-time", "150n", "--charge", "600",
                               "--prefix", "q600_"])

    assert printed["q600_peaking_ns"] == pytest.approx(220, abs=1)
    assert printed["q600_gain_uv_per_e"] == pytest.approx(75, rel=1e-3)


def test_noise_with_given_gain(capsys, cases):
    printed = figures(capsys, ["noise", str(cases / "noise_density.txt"), "--gain-uv-per-e", "40"])

    assert printed["enc_e"] == pytest.approx(120, rel=0.005)
    assert printed["output_noise_uv"] == pytest.approx(4800, rel=0.005)


def test_noise_with_gain_from_pulse(capsys, cases):
    printed = figures(capsys, ["noise", str(cases / "noise_density.txt"),
                               "--pulse-record", str(cases / "pulse_positive.txt"),
                               "--pulse-vector", "v(shaper)", "--polarity", "positive",
                               "--injection-time", "200n", "--charge", "2000"])

    assert printed["gain_uv_per_e"] == pytest.approx(30, rel=1e-3)
    assert printed["enc_e"] == pytest.approx(160, rel=0.005)


def test_noise_transient(capsys, cases):
    printed = figures(capsys, ["noise", str(cases / "noise_record.txt"), "--transient",
                               "--vector", "v(disc)"])

    assert printed["rms_uv"] == pytest.approx(1200, rel=0.01)


def test_scurve(capsys, cases):
    printed = figures(capsys, ["scurve", str(cases / "scurve_charge.txt"), "--trials-vector", "trials"])

    assert printed["threshold"] == pytest.approx(400, abs=0.5)
    assert printed["width"] == pytest.approx(25, rel=0.02)


def test_linearity(capsys, cases):
    records = [str(cases / f"linearity_{charge:04d}.txt") for charge in (800, 1600, 2400, 3200, 4000)]
    printed = figures(capsys, ["linearity", *records, "--vector", "v(shaper)", "--polarity", "positive",
                               "--injection-time", "200n", "--charges", "800,1600,2400,3200,4000"])

    assert printed["nonlinearity_pct"] == pytest.approx(1.0, rel=0.01)
    assert printed["worst_charge_e"] == 1600
    assert printed["slope_uv_per_e"] == pytest.approx(30, rel=1e-3)


# --- Failures ---------------------------------------------------------------

def test_noise_without_gain_fails(capsys, cases):
    assert main(["noise", str(cases / "noise_density.txt")]) == 1
    assert "gain" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["truncated.txt", "garbled.txt", "ragged.txt", "absent.txt"])
def test_module_fails_on_damaged_record(cases, name):
    result = subprocess.run(
        [sys.executable, "-m", "loupe.measure", "pulse", str(cases / name), "--vector", "v(shaper)",
         "--polarity", "positive", "--injection-time", "50n", "--charge", "2000"],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )

    assert result.returncode != 0
    assert result.stdout == ""
    assert name in result.stderr


def test_spice_numbers():
    assert spice_number("200n") == pytest.approx(200e-9)
    assert spice_number("1.5u") == pytest.approx(1.5e-6)
    assert spice_number("2meg") == pytest.approx(2e6)
    assert spice_number("2m") == pytest.approx(2e-3)
    assert spice_number("1e-7") == pytest.approx(1e-7)
    assert spice_number("2000") == 2000
