# fbdiv: cml_div2 reset saturated the master

**Failure.** The first reset of `cml_div2` sank an extra current from mn (an npn on rst, an rppd
and an lv nmos switch), 0.86 to 1.35 mA over the corners on top of the 0.51 mA tail. With rst
high the forced collector went so far down that the master's devices sat at Vbc +0.89 V and
Vce 0.06 V at tt, outside the range the npn13G2 model is fitted for, and the loop deck's
first-step failures pointed there (design review, L9).

**Fix.** The reset now steers the master's own tail. A third npn (xqr) shares the tail node tm
with the clock pair, its collector on mn. While rst is high its base (rb) sits at about 0.85 of
vcc, some 0.35 V above the highest clock level, so it takes the whole tail and leaves mp at vcc
and mn one swing below it. No current is added, and xqr's Vbc stays negative because rb is
below mn. A small level shift in the vcc domain makes rb from the CMOS rst (hv nmos into 25 kΩ,
then an hv inverter and an rppd divider). Its nmos switch is gated by vbn_cml, so it draws
nothing in standby whatever rst is. While rst is high it draws about 0.15 mA a stage (vcc
across 25 kΩ and across the 50 kΩ divider).

**Result.** The figures are in the feedback chain's page (doc/dividers.md). The divider bench
starts every point from the chain in reset. With rst high, the largest Vbc of any cml_div2 HBT
is that of the slave's track pair, whose base is the master's high collector (vcc) while its
collector is one swing lower. That is the latch's ordinary swing, the same as in normal
operation. The divider bench starts with rst high from its operating point at every corner,
without the start recipe of doc/notes/fbdiv-reset-convergence.md (rst raised after t = 0 and
`.options noopiter`).

**Failure at ss.** With the level shift's hv nmos at 2/0.45 µm, rst at 1.14 V and 125 °C left
node a at 1.12 V (hand deck of the level shift alone), so the hv pmos was half on and rb reached
only 1.43 V. xqr then took 68 % of the
tail (divider bench, ss, divider_bias run), and the master was not forced. At 8/0.45 µm the same
operating point gives rb 1.92 V and 99.6 %.

**Seen while sizing.** With the first level shift (hv pmos 2/0.4 µm, divider 0.80 of vcc) the
operating point of the bias cell together with the chain in reset failed at tt (gmin and source
stepping, then the transient start, all failed with NaN at every node). The same chain on a fixed
vbn_cml converged (hand deck). With the pmos at 4 µm and the divider at 0.85 of vcc both converged. The
cause was not traced.
