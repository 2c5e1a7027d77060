"""Channel measurement tests."""
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "channel"))
import build_channel  # noqa: E402
import channel_bench  # noqa: E402

STEP = 0.5e-12
POINTS = 2 ** 14


def test_loss_of_flat_channel():
    freq = np.linspace(10e6, 20e9, 2000)
    s21 = np.full(freq.shape, 10 ** (-15 / 20), dtype=complex)
    assert channel_bench.loss_db(freq, s21, 8e9) == pytest.approx(15.0, abs=1e-9)


def test_loss_of_half_amplitude_is_six_db():
    freq = np.linspace(10e6, 20e9, 2000)
    s21 = np.where(freq < 8.5e9, 0.5, 0.1) * np.exp(-2j * np.pi * freq * 1e-9)
    assert channel_bench.loss_db(freq, s21, 8e9) == pytest.approx(6.0206, abs=1e-3)


def test_loss_outside_sweep_raises():
    freq = np.linspace(10e6, 5e9, 100)
    with pytest.raises(ValueError):
        channel_bench.loss_db(freq, np.ones(100), 8e9)


def test_fft_pulse_of_through_is_half_the_source():
    time, pulse = channel_bench.fft_pulse(np.ones(POINTS // 2 + 1), STEP, POINTS)
    assert pulse.max() == pytest.approx(channel_bench.AMPLITUDE / 2, rel=2e-3)
    half = time[pulse > channel_bench.AMPLITUDE / 4]
    assert half[0] == pytest.approx(channel_bench.START + channel_bench.EDGE / 2, abs=1e-12)
    assert half[-1] - half[0] == pytest.approx(channel_bench.UI, abs=1.5e-12)


def test_fft_pulse_delay_moves_later():
    freq = np.fft.rfftfreq(POINTS, STEP)
    delay = 1e-9
    time, pulse = channel_bench.fft_pulse(np.exp(-2j * np.pi * freq * delay), STEP, POINTS)
    _, through = channel_bench.fft_pulse(np.ones(len(freq)), STEP, POINTS)
    shift = time[np.argmax(pulse)] - time[np.argmax(through)]
    assert shift == pytest.approx(delay, abs=1e-12)


def test_pulse_error_both_signs_and_orders():
    time = np.linspace(0, 1e-9, 1001)
    reference = np.exp(-((time - 0.3e-9) / 50e-12) ** 2)
    bump = np.exp(-((time - 0.6e-9) / 20e-12) ** 2)
    assert channel_bench.pulse_error_pct(reference, reference + 0.03 * bump) == pytest.approx(3.0, rel=1e-6)
    assert channel_bench.pulse_error_pct(reference, reference - 0.04 * bump) == pytest.approx(4.0, rel=1e-6)
    both = reference + 0.02 * bump - 0.05 * np.roll(bump, 200)
    assert channel_bench.pulse_error_pct(reference, both) == pytest.approx(5.0, rel=1e-3)
    assert channel_bench.pulse_error_pct(2 * reference, 2 * reference + 0.06 * bump) == pytest.approx(3.0, rel=1e-6)


def test_pulse_error_rejects_bad_input():
    with pytest.raises(ValueError):
        channel_bench.pulse_error_pct(np.ones(10), np.ones(11))
    with pytest.raises(ValueError):
        channel_bench.pulse_error_pct(np.zeros(10), np.zeros(10))


def write(path, text):
    path.write_text(text)
    return path


def test_read_ac_scales_to_s21(tmp_path):
    rows = "\n".join(f"{f:e} {0.25:e} {-0.1:e}" for f in np.linspace(1e7, 2e10, 20))
    freq, s21 = channel_bench.read_ac(write(tmp_path / "ac.txt", "frequency vd vd\n" + rows + "\n"))
    assert len(freq) == 20
    assert s21[0] == pytest.approx(0.5 - 0.2j)


def test_missing_output_raises(tmp_path):
    with pytest.raises(RuntimeError):
        channel_bench.read_ac(tmp_path / "ac.txt")


@pytest.mark.parametrize("body", [
    "",
    "time vd\n",
    "time vd\n" + "\n".join(f"{t:e} nan" for t in range(20)),
    "time vd\n" + "\n".join(f"{t:e} 1.0 2.0" for t in range(20)),
    "time vd\n" + "\n".join(f"{t:e} x" for t in range(20)),
    "time vd\n" + "\n".join(f"{20 - t:e} 1.0" for t in range(20)),
    "time vd\n" + "1e-12 1.0\n2e-12 1.0\n",
])
def test_garbled_output_raises(tmp_path, body):
    with pytest.raises(RuntimeError):
        channel_bench.read_tran(write(tmp_path / "tran.txt", body))


def test_first_notch_is_the_first_peak_in_either_order():
    freq = np.linspace(1e9, 30e9, 2901)
    low = 1.5 * np.exp(-((freq - 5e9) / 0.3e9) ** 2)
    high = 3.0 * np.exp(-((freq - 10e9) / 0.3e9) ** 2)
    assert build_channel.first_notch(freq, low + high) == pytest.approx(5e9, abs=10e6)
    assert build_channel.first_notch(freq, low * 2 + high / 2) == pytest.approx(5e9, abs=10e6)
    assert build_channel.first_notch(freq, low / 3 + high) == pytest.approx(10e9, abs=10e6)
    assert build_channel.first_notch(freq, low / 3) is None


def test_first_notch_rejects_bad_input():
    freq = np.linspace(1e9, 30e9, 100)
    with pytest.raises(ValueError):
        build_channel.first_notch(freq, np.full(100, np.nan))
    with pytest.raises(ValueError):
        build_channel.first_notch(freq, np.zeros(99))


def test_old_ladder_shows_its_notch():
    # 32 sections of 49.9 ps left a 3.1 dB notch at 9.7 GHz
    worst, at, notch = build_channel.dense_check(32)
    assert notch == pytest.approx(9.7e9, abs=0.1e9)
    assert worst == pytest.approx(3.1, abs=0.1)
    assert at == pytest.approx(notch, abs=50e6)


def test_generator_sections_meet_the_dense_grid():
    worst, _, notch = build_channel.dense_check(build_channel.SECTIONS)
    assert worst <= build_channel.DEVIATION_MAX
    assert notch is None or notch > build_channel.NOTCH_MIN


def test_committed_netlist_has_the_generator_sections():
    text = build_channel.NETLIST.read_text()
    assert text.splitlines()[0].startswith("* Channel model generated by channel/build_channel.py")
    assert f"{build_channel.SECTIONS} segments per leg" in text
    assert text.count("\nXseg") == build_channel.SECTIONS - 1
