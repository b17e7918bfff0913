"""The benches that share benches/loop.py's deck pieces build their decks (cycles and loop)."""
import importlib

import pytest


@pytest.fixture
def benches(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path / "unused.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    # The amplitude loop's rest comes from oscillator runs, which a deck test does not make.
    monkeypatch.setattr(importlib.import_module("vco"), "oo_rest", lambda temp: 1.0)
    return importlib.import_module("loop"), importlib.import_module("cycles")


def test_cycles_decks(benches):
    loop, cycles = benches
    opened = cycles.open_deck("h.spice", "n.spice", 6, 0.43)
    assert "meas tran tb when vd=0 rise=97 td=14n" in opened
    assert "let f1 = 96/(tb-ta)" in opened
    closed = cycles.closed_deck("h.spice", "n.spice", 6, 0.43, 1e-9, 30e-9, 70e-9)
    assert "alterparam tshift=" in closed
    assert opened.count("option klu\n") == 1 and closed.count("option klu\n") == 1


def test_loop_decks(benches):
    loop, _ = benches
    opened = loop.open_deck("run 1", "h.spice", "n.spice", 6, 0.43)
    assert "alterparam qkick=1.65p" in opened and "let f_open = 64/(tb-ta)" in opened
    assert "alterparam band=6" in opened and "alterparam vlock=0.430000" in opened
    # the pump on, with fb as its reference, for run 1's last window alone
    assert "alterparam tclose=26.5n" in opened and "alterparam tfbref=26.5n" in opened
    assert "pump_on_hz" in opened
    assert "tfbref" not in loop.closed_deck("h.spice", "n.spice", 6, 0.57, 1e-9)
    again = loop.open_deck("run 2", "h.spice", "n.spice", 7, 0.57, False)
    assert "qkick" not in again and "alterparam vlock=0.570000" in again and "alterparam band=7" in again
    assert "alterparam tclose=1\n" in again and "tfbref" not in again
    closed = loop.closed_deck("h.spice", "n.spice", 6, 0.57, 1e-9)
    assert "alterparam tshift=1.000000e-09" in closed and "alterparam band=6" in closed
    # the default solver: KLU took twice its Newton iterations a point on the whole IP
    for deck in (opened, again, closed):
        assert "klu" not in deck.lower() and deck.index("reset") < deck.index("tran ")


def test_loop_decks_read_the_amplitude_loop(benches):
    loop, cycles = benches
    opened = loop.open_deck("run 1", "h.spice", "n.spice", 6, 0.43, True, 1.12345)
    assert "alterparam oorest=1.12345" in opened
    assert "let ve = v(xip.xvco.vpd) - v(xip.xvco.er)" in opened and "meas tran amp_err avg ve from=8n to=16n" in opened
    assert "alterparam oorest=1.00000" in loop.open_deck("run 2", "h.spice", "n.spice", 6, 0.43, False)
    closed = loop.closed_deck("h.spice", "n.spice", 6, 0.57, 1e-9, 1.2)
    assert "alterparam oorest=1.20000" in closed and "amp_error_late_v" in closed
    short = cycles.open_deck("h.spice", "n.spice", 6, 0.43, 1.1, 16.5e-9)
    assert "alterparam oorest=1.10000" in short and "amp_err" in short and "f1" not in short
    assert "tran 2e-12 1.65e-08 0 4e-12" in short


def search(loop, law, first):
    """amplitude_rest on a detector error given by law(oo); the runs as (oo, whole)."""
    runs = []

    def run(rest, whole):
        runs.append((round(rest, 6), whole))
        return law(rest), f"log {len(runs)}"

    return loop.amplitude_rest(run, first), runs


def test_amplitude_rest_ends_on_the_whole_deck(benches):
    loop, _ = benches
    # 300 mV of error a volt of oo, falling, with its rest at 1.1 V: the secant lands on it at once.
    (rest, error, log, count), runs = search(loop, lambda oo: -0.3 * (oo - 1.1), 1.05)
    assert rest == pytest.approx(1.1, abs=1e-9) and abs(error) < 1e-9
    assert runs == [(1.05, False), (1.09, False), (1.1, True)] and log == "log 3" and count == 3


def test_amplitude_rest_runs_the_whole_deck_after_a_short_one_at_rest(benches):
    loop, _ = benches
    (rest, _, log, count), runs = search(loop, lambda oo: -0.3 * (oo - 1.1), 1.1)
    assert runs == [(1.1, False), (1.1, True)] and rest == 1.1 and count == 2


def test_amplitude_rest_fails_without_a_rest(benches):
    loop, _ = benches
    with pytest.raises(loop.simulate.BenchError):
        search(loop, lambda oo: 0.01, 1.05)                 # no slope
    with pytest.raises(loop.simulate.BenchError):
        search(loop, lambda oo: 0.01 + 0.002 * abs(oo - 1.0) ** 0.2, 1.05)   # never within 1 mV


def test_amplitude_rest_ahead_runs_the_same_decks_and_one_more(benches):
    loop, _ = benches

    def law(oo):
        return -0.3 * (oo - 1.1)

    for first in (1.05, 1.14, 1.1):
        (plain, _, _, plain_count), plain_runs = search(loop, law, first)
        runs = []

        def deck(rest, whole):
            def go():
                runs.append((round(rest, 6), whole))
                return law(rest), f"log {rest} {whole}"
            return go

        rest, error, log, count = loop.amplitude_rest(loop.ahead(deck, first), first)
        assert rest == plain and count == plain_count and log == f"log {rest} True"
        # the first three at once: one of the two seconds goes unused, both where the first is at rest
        ahead = [(round(first, 6), False), (round(first + 0.04, 6), False), (round(first - 0.04, 6), False)]
        assert sorted(runs[:3]) == sorted(ahead)
        unused = [r for r in ahead if r not in plain_runs]
        assert sorted(runs) == sorted(plain_runs + unused)
        assert len(unused) == (2 if first == 1.1 else 1)
