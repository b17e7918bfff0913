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
    # KLU before the transient, after the reset that would drop it
    for deck in (opened, again, closed):
        assert deck.index("reset") < deck.index("option klu\n") < deck.index("tran ")
