"""Model command line tests."""
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


def run(*args):
    return subprocess.run([sys.executable, "-m", "model", *args], cwd=ROOT, capture_output=True, text=True)


def figure(text, name):
    key, _, value = text.strip().partition(" = ")
    assert key == name
    return float(value)


def test_pda_prints_rc_distortion():
    result = run("pda", "--rc", "400", "4.7e-12", "--bit-rate", "16e9")
    assert result.returncode == 0
    expected = 1 / np.expm1(1 / (16e9 * 400 * 4.7e-12))
    assert figure(result.stdout, "D") == pytest.approx(expected, rel=1e-5)


def test_noise_prints_variance():
    for snr, variance in ((10, 0.1), (14, 0.0398)):
        result = run("noise", "--snr-db", str(snr))
        assert result.returncode == 0
        assert figure(result.stdout, "variance") == pytest.approx(variance, rel=1e-3)


def test_bad_arguments_fail():
    assert run("pda", "--rc", "400", "--bit-rate", "16e9").returncode != 0
    assert run("pda", "--rc", "0", "4.7e-12", "--bit-rate", "16e9").returncode != 0
    assert run("noise").returncode != 0
