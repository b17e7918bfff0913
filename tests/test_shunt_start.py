import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import simulate  # noqa: E402

DECK = "* deck\nv1 a 0 1\n.control\ntran 1p 1n\n.endc\n.end\n"


def fake_ngspice(logs):
    """A stand-in for ngspice that writes the next log of the list and reads the deck it ran."""
    seen = []

    def run(command, cwd, stdout, stderr):
        seen.append(open(os.path.join(cwd, command[-1])).read())
        stdout.write(logs[len(seen) - 1])
        return subprocess.CompletedProcess(command, 0)
    return run, seen


def test_failed_start_runs_again_with_the_shunt(monkeypatch, tmp_path):
    run, seen = fake_ngspice(["Error: Transient op failed, timestep too small\n", "icc = 1e-3\n"])
    monkeypatch.setattr(simulate.subprocess, "run", run)
    log = simulate.ngspice_shunted(str(tmp_path), "sel6", DECK)
    assert "icc = 1e-3" in log
    assert simulate.SHUNT not in seen[0]
    assert seen[1].index(simulate.SHUNT) < seen[1].index(".control")
    assert (tmp_path / "sel6_unshunted.log").exists()


def test_good_start_runs_once_without_the_shunt(monkeypatch, tmp_path):
    run, seen = fake_ngspice(["icc = 1e-3\n"])
    monkeypatch.setattr(simulate.subprocess, "run", run)
    simulate.ngspice_shunted(str(tmp_path), "sel2", DECK)
    assert len(seen) == 1 and simulate.SHUNT not in seen[0]


def test_other_failures_are_not_retried(monkeypatch, tmp_path):
    run, seen = fake_ngspice(["Error: no such vector outp\n", "icc = 1e-3\n"])
    monkeypatch.setattr(simulate.subprocess, "run", run)
    with pytest.raises(simulate.BenchError):
        simulate.ngspice_shunted(str(tmp_path), "sel3", DECK)
    assert len(seen) == 1


def test_a_shunted_run_that_fails_still_fails(monkeypatch, tmp_path):
    failed = "Error: Transient op failed, timestep too small\n"
    run, seen = fake_ngspice([failed, failed])
    monkeypatch.setattr(simulate.subprocess, "run", run)
    with pytest.raises(simulate.BenchError):
        simulate.ngspice_shunted(str(tmp_path), "sel6", DECK)
    assert len(seen) == 2
