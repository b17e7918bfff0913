"""Tests of simulate.concurrently and of the slots that hold ngspice runs to simulate.WORKERS,
with no simulation."""
import os
import subprocess
import sys
import threading
import time

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import simulate  # noqa: E402


def after(delay, value):
    def call():
        time.sleep(delay)
        return value
    return call


def test_results_in_the_calls_order():
    calls = [after(0.04 * (4 - k), k) for k in range(5)]         # the last ends first
    assert simulate.concurrently(calls) == [0, 1, 2, 3, 4]
    assert simulate.concurrently([]) == []


def test_the_first_error_in_order_is_raised_once_the_started_calls_end():
    ended = []

    def failing(delay, message):
        def call():
            time.sleep(delay)
            ended.append(message)
            raise simulate.BenchError(message)
        return call

    def slow():
        time.sleep(0.3)
        ended.append("slow")
        return 1

    with pytest.raises(simulate.BenchError, match="first"):
        simulate.concurrently([slow, failing(0.1, "first"), failing(0.0, "second")])
    assert sorted(ended) == ["first", "second", "slow"]


def test_a_failed_run_fails_the_calls(monkeypatch, tmp_path):
    def run(command, cwd, stdout, stderr):
        stdout.write("Error: no such model\n" if "bad" in command[-1] else "x = 1\n")
        return subprocess.CompletedProcess(command, 0)
    monkeypatch.setattr(simulate.subprocess, "run", run)
    calls = [lambda name=name: simulate.ngspice(str(tmp_path), name, "* deck\n.end\n")
             for name in ("good", "bad", "good2")]
    with pytest.raises(simulate.BenchError, match="bad: ngspice failed"):
        simulate.concurrently(calls)


def test_slots_hold_the_runs_of_nested_calls(monkeypatch, tmp_path):
    running, most = [0], [0]
    lock = threading.Lock()

    def run(command, cwd, stdout, stderr):
        with lock:
            running[0] += 1
            most[0] = max(most[0], running[0])
        time.sleep(0.05)
        with lock:
            running[0] -= 1
        stdout.write("x = 1\n")
        return subprocess.CompletedProcess(command, 0)
    monkeypatch.setattr(simulate.subprocess, "run", run)

    def chain(k):
        names = [f"run{k}_{j}" for j in range(4)]
        return simulate.concurrently([lambda name=name: simulate.ngspice(str(tmp_path), name, "* deck\n.end\n")
                                      for name in names])
    simulate.concurrently([lambda k=k: chain(k) for k in range(3)])
    assert most[0] == simulate.WORKERS
