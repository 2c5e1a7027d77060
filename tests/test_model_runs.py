"""Model block-run tests, on synthetic ngspice output."""
import argparse
import pathlib

import numpy as np
import pytest

from bench import model_runs, ngspice
from bench.blocks import case as model_case
from bench.blocks import front
from bench.blocks.sources import CLOCK_EDGE, CLOCK_PERIOD, CLOCK_START
from model import picode


def one_pole(frequency, level=10e-9, pole=40e9):
    return level / np.sqrt(1 + (frequency / pole) ** 2)


def sweep(stop=front.NOISE_STOP):
    decades = np.log10(stop / front.NOISE_START)
    return np.logspace(np.log10(front.NOISE_START), np.log10(stop),
                       int(round(decades * front.NOISE_PER_DECADE)) + 1)


class FakeCorner:
    """Writes a noise spectrum in place of ngspice and echoes a total."""

    def __init__(self, folder, frequency, density, total):
        self.folder = pathlib.Path(folder)
        self.name = "tt"
        self.frequency, self.density, self.total = frequency, density, total

    def run(self, name, body, outputs=()):
        assert "noise v(sum_e_p,sum_e_n)" in body
        lines = ["frequency onoise_spectrum"] + [f"{f:.10e} {d:.10e}" for f, d in zip(self.frequency, self.density)]
        (self.folder / "noise.dat").write_text("\n".join(lines) + "\n")
        return "" if self.total is None else f"noise_total {self.total:.10e}\n"


def test_flat_noise_integrates_to_root_bandwidth():
    frequency = np.linspace(0, 1e10, 1001)
    assert front.integrated_noise(frequency, np.full(frequency.size, 1e-8)) == pytest.approx(1e-3)


def test_one_pole_noise_and_its_pole():
    frequency = sweep()
    density = one_pole(frequency)
    expected = 10e-9 * np.sqrt(40e9 * np.arctan(frequency[-1] / 40e9))
    assert front.integrated_noise(frequency, density) == pytest.approx(expected, rel=5e-3)
    assert front.summer_pole(frequency, density) == pytest.approx(40e9, rel=0.02)
    assert front.summer_pole(frequency, one_pole(frequency, pole=20e9)) == pytest.approx(20e9, rel=0.02)


def test_noise_rejects_garbled_spectra():
    frequency = sweep()
    with pytest.raises(ValueError):
        front.integrated_noise(frequency, np.where(frequency > 1e9, np.nan, 1e-9))
    with pytest.raises(ValueError):
        front.integrated_noise(frequency[::-1], one_pole(frequency))
    with pytest.raises(ValueError):
        front.integrated_noise(frequency, -one_pole(frequency))
    with pytest.raises(ValueError):
        front.summer_pole(frequency, np.full(frequency.size, 1e-9))


def test_front_noise_reads_the_run(tmp_path):
    frequency = sweep()
    density = one_pole(frequency)
    sigma = front.integrated_noise(frequency, density)
    found, pole, _ = front.front_noise(FakeCorner(tmp_path, frequency, density, sigma), 14)
    assert found == pytest.approx(sigma)
    assert pole == pytest.approx(40e9, rel=0.02)


def test_front_noise_fails_on_a_bad_run(tmp_path):
    frequency = sweep()
    density = one_pole(frequency)
    sigma = front.integrated_noise(frequency, density)
    with pytest.raises(ngspice.SpiceError):
        front.front_noise(FakeCorner(tmp_path, frequency, density, 2 * sigma), 14)
    with pytest.raises(ngspice.SpiceError):
        front.front_noise(FakeCorner(tmp_path, frequency, density, None), 14)
    short = frequency[frequency < 300e9]
    with pytest.raises(ngspice.SpiceError):
        front.front_noise(FakeCorner(tmp_path, short, one_pole(short),
                                     front.integrated_noise(short, one_pole(short))), 14)


def test_delay_near_unwraps_both_ways():
    period = CLOCK_PERIOD
    assert model_case.delay_near(2e-12, 123e-12) == pytest.approx(2e-12 + period)
    assert model_case.delay_near(123e-12, 2e-12) == pytest.approx(123e-12 - period)
    assert model_case.delay_near(40e-12, 35e-12) == pytest.approx(40e-12)


def test_pi_code_lands_on_the_phase():
    reference = CLOCK_START + CLOCK_EDGE / 2
    step = picode.STEP_PS * 1e-12
    for code in (3, 40):
        phase = reference + 30e-12 + code * step + 5 * model_runs.UI
        assert model_runs.pi_code_for(30e-12, phase) % 32 == code % 32


def test_run_command_drops_the_plot_path():
    assert model_runs.run_command(["--corner", "ss", "--plot", "doc/bathtub.png", "--no-ramp"]) == \
        "python3 bench/model_runs.py --corner ss --no-ramp"


def given(**values):
    names = ["odd_edge_ps", "offset_mv", "step_mismatch_mv", "path_gain_ratio", "dither_codes", "slicer_noise_mv"]
    return argparse.Namespace(**{name: values.get(name) for name in names})


def test_given_terms_carry_the_benches_figures():
    terms = model_runs.given_terms(given(odd_edge_ps=0.4, offset_mv=3.75, step_mismatch_mv=1.5,
                                         path_gain_ratio=1.02, dither_codes=1.5), 0.2)
    assert terms["offset"].value == pytest.approx(3.75)
    assert terms["odd_edge"].value == pytest.approx(0.4)
    assert terms["mismatch"].value == pytest.approx(1.5 + 0.02 * 200)
    assert terms["cdr_dither"].value == pytest.approx(1.5 * picode.STEP_PS)
    assert "step_mismatch_mv" in terms["mismatch"].source
    assert model_runs.given_terms(given(), 0.2) == {}


def test_given_terms_refuse_half_a_mismatch():
    with pytest.raises(ValueError):
        model_runs.given_terms(given(step_mismatch_mv=1.5), 0.2)
    with pytest.raises(ValueError):
        model_runs.given_terms(given(step_mismatch_mv=1.5, path_gain_ratio=0.98), 0.2)
