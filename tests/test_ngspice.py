"""Simulator slots and bench cost lines."""
import os

import pytest

from bench import ngspice
from bench.blocks import slicer


def test_parallel_runs_keep_to_the_granted_cores(monkeypatch):
    monkeypatch.setenv("OMP_NUM_THREADS", "1")
    assert ngspice.parallel_runs() == 1
    monkeypatch.delenv("OMP_NUM_THREADS")
    assert ngspice.parallel_runs() == len(os.sched_getaffinity(0))
    monkeypatch.setenv("OMP_NUM_THREADS", "4096")
    assert ngspice.parallel_runs() == len(os.sched_getaffinity(0))
    monkeypatch.setenv("OMP_NUM_THREADS", "0")
    with pytest.raises(ValueError):
        ngspice.parallel_runs()


def test_runner_takes_its_default_from_the_granted_cores(tmp_path, monkeypatch):
    monkeypatch.setenv("OMP_NUM_THREADS", "1")
    assert slicer.Runner(0.7, tmp_path / "h.spice", [tmp_path / "n.sp"], tmp_path).parallel == 1
    assert slicer.Runner(0.7, tmp_path / "h.spice", [tmp_path / "n.sp"], tmp_path, parallel=3).parallel == 3


def test_cost_lines_follow_a_failed_bench(capsys):
    with pytest.raises(SystemExit):
        with ngspice.cost():
            raise SystemExit(1)
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["cpu_s", "wall_s"]
    assert all(float(line.split(" = ")[1]) >= 0 for line in lines)
