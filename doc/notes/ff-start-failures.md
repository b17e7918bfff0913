# Operating points that fail at ff after the second drawing and the split tails

In the CI rehearsal of b1904a0 two benches stopped at ff at their first operating point, where
the runs of their branches had started.

- **outbuf, /6 selected, ff.** Dynamic and true gmin stepping and source stepping all failed
  ("trouble with xbias.xq1"), with the second drawing's extraction of div3 in the deck. A copy of
  the deck started with `.options rshunt=1e9` (icc 1.753 mA) and with `gmin=1e-10` (1.752 mA).
  Fix: `simulate.ngspice_shunted` runs a deck whose start fails again with the 1 GΩ shunt, the
  duty bench's own remedy, and keeps the first log (commit 2ff30f3, tests/test_shunt_start.py).
  `signoff sim signoff/fumarole.toml outbuf` then met out_swing and out_edge_err at tt, ss and ff.
- **vco, the bias cell's point at 125 C, ff.** The bias cell with the oscillator as its load failed
  the same way ("trouble with xvco.xq1") once the buffer's tails were split into separate units;
  the branch's cell with Nx=2 tails had started there. The shunt did not start it; gmin 1e-10
  did (vbn_cml 0.8595 V, itap 54.79 uA). Fix: vbn_from_bias runs again with gmin 1e-10 where the
  default fails (commit 445a501). `signoff sim signoff/fumarole.toml vco --corner ff` then met
  every vco row at -40 and 125 C.

Open: three benches now carry their own start remedy (KLU fallback, shunt, gmin), and vco.py's
bias point runs ngspice itself rather than through benches/simulate.py; one retry ladder in
simulate.py for every deck is the right depth (loop-start-reset).
