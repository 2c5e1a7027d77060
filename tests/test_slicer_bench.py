"""Slicer bench measurement tests"""
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "bench"))
import slicer_bench  # noqa: E402


def test_crossing_lands_between_last_zero_and_first_one():
    levels = np.array([-3.0, -2.0, -1.0, 0.0, 1.0, 2.0]) * 1e-3
    assert slicer_bench.crossing(levels, [0, 0, 0, 1, 1, 1]) == pytest.approx(-0.5e-3)


def test_crossing_rejects_chatter_and_missing_edge():
    levels = np.linspace(-1e-3, 1e-3, 5)
    for bad in ([0, 1, 0, 1, 1], [1, 1, 1, 1, 1], [0, 0, 0, 0, 0], [1, 1, 0, 0, 0]):
        with pytest.raises(ValueError):
            slicer_bench.crossing(levels, bad)


def test_crossing_rejects_garbled_input():
    with pytest.raises(ValueError):
        slicer_bench.crossing([0.0, 1e-3], [0, 1, 1])
    with pytest.raises(ValueError):
        slicer_bench.crossing([1e-3, 0.0], [0, 1])
    with pytest.raises(ValueError):
        slicer_bench.crossing([0.0, 1e-3], [0, 2])


def test_decisions_sample_once_per_cycle():
    period, start = slicer_bench.PERIOD, slicer_bench.START
    times = np.linspace(0, start + 4 * period, 4001)
    bits = [0, 1, 1, 0]
    cycle = np.clip(((times - start) // period).astype(int), 0, 3)
    wave = 0.7 * np.array(bits)[cycle]
    assert slicer_bench.decisions_from_wave(times, wave, 0.7, 4).tolist() == bits


def test_decisions_reject_mid_rail_and_short_wave():
    times = np.linspace(0, 1e-9, 101)
    with pytest.raises(ValueError):
        slicer_bench.decisions_from_wave(times, np.full(101, 0.35), 0.7, 4)
    with pytest.raises(ValueError):
        slicer_bench.decisions_from_wave(times, np.zeros(101), 0.7, 40)


def test_worst_abs_in_both_orders():
    assert slicer_bench.worst_abs([1e-3, -7e-3, 3e-3]) == pytest.approx(7e-3)
    assert slicer_bench.worst_abs([3e-3, -7e-3, 1e-3][::-1]) == pytest.approx(7e-3)
    with pytest.raises(ValueError):
        slicer_bench.worst_abs([])


def test_largest_step_in_both_orders_and_reversal():
    pairs = {(0, 1): (0.0, 1.2e-3), (63, 64): (80e-3, 82.4e-3)}
    assert slicer_bench.largest_step(pairs) == pytest.approx(2.4e-3)
    reordered = dict(reversed(list(pairs.items())))
    assert slicer_bench.largest_step(reordered) == pytest.approx(2.4e-3)
    with pytest.raises(ValueError):
        slicer_bench.largest_step({(0, 1): (1e-3, 0.0)})
    with pytest.raises(ValueError):
        slicer_bench.largest_step({(0, 2): (0.0, 2e-3)})


def test_code_bits_are_twos_complement():
    assert slicer_bench.code_bits(-1) == [1] * 9
    assert slicer_bench.code_bits(1) == [0] * 8 + [1]
    assert slicer_bench.code_bits(-256) == [1] + [0] * 8
    with pytest.raises(ValueError):
        slicer_bench.code_bits(256)


def test_trim_cancels_offset():
    assert slicer_bench.pick_trim(10e-3, 1.25e-3) == -8
    assert slicer_bench.pick_trim(-10e-3, 1.25e-3) == 8


def test_mismatch_is_seeded_and_renames():
    text = ".subckt slicer a b\nNm1 a b 0 0 nmos_slvt l=20n nfin=1 ; why\n.ends slicer\n"
    first = slicer_bench.mismatched_netlist(text, 3)
    assert first == slicer_bench.mismatched_netlist(text, 3)
    assert first != slicer_bench.mismatched_netlist(text, 4)
    assert ".subckt slicer_s3" in first and "delvtrand=" in first


def test_slicer_subckt_is_cut_from_a_shared_netlist():
    text = (".subckt rx_bias a b\nNm0 a b 0 0 nmos_slvt l=20n nfin=1\n.ends rx_bias\n"
            ".subckt slicer a b\nNm1 a b 0 0 nmos_slvt l=20n nfin=1\n.ends slicer\n"
            ".subckt dfe_summer a b\nNm2 a b 0 0 nmos_slvt l=20n nfin=1\n.ends dfe_summer\n")
    cut = slicer_bench.slicer_subckt(text)
    assert cut.startswith(".subckt slicer") and "Nm1" in cut
    assert "Nm0" not in cut and "Nm2" not in cut
    with pytest.raises(ValueError):
        slicer_bench.slicer_subckt(".subckt rx_bias a b\n.ends rx_bias\n")


def test_nominal_lsb_scales_with_supply():
    assert slicer_bench.nominal_lsb(0.7) == pytest.approx(1.172e-3, rel=1e-3)
    assert slicer_bench.nominal_lsb(0.665) < slicer_bench.nominal_lsb(0.735)


def test_measure_lsb_divides_the_span_and_rejects_reversal(tmp_path, monkeypatch):
    results = [(60e-3, -57.6e-3)]
    monkeypatch.setattr(slicer_bench.Runner, "measure", lambda self, *args, **kwargs: results[0])
    step = slicer_bench.measure_lsb(tmp_path / "h.spice", tmp_path / "n.sp", tmp_path / "run", 0.7)
    assert step == pytest.approx(117.6e-3 / 96)
    assert (tmp_path / "run" / ".spiceinit").exists()
    results[0] = (-1e-3, 1e-3)
    with pytest.raises(RuntimeError):
        slicer_bench.measure_lsb(tmp_path / "h.spice", tmp_path / "n.sp", tmp_path / "run", 0.7)


def test_refine_searches_again_only_for_missed_thresholds(tmp_path, monkeypatch):
    runner = slicer_bench.Runner(0.7, tmp_path / "h.spice", tmp_path / "n.sp", tmp_path)
    monkeypatch.setattr(slicer_bench.Runner, "staircase",
                        lambda self, name, stairs, includes=(), strict=True: [float("nan"), 2e-3])
    wider = []

    def measure(self, name, jobs, guess, span, cycles, includes=()):
        wider.append((jobs, span))
        return [7e-3]

    monkeypatch.setattr(slicer_bench.Runner, "measure", measure)
    found = runner.refine("nominal", [("slicer", 5), ("slicer", 2)], [6e-3, 2e-3], 1e-3, 9)
    assert found == [7e-3, 2e-3]
    assert wider == [([("slicer", 5)], pytest.approx(10e-3))]
