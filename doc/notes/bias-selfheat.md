# bias: self-heating of the low-current HBTs stopped the loop deck (worked round)

**Seen.** With the steering reset in cml_div2, the whole-loop deck at tt (loop bench, run 1)
stopped at 6.55 ns, where retime releases the dividers: "Timestep too small ... trouble with
xip.xbias.xqr". KLU's operating point had failed first (singular matrix at vctrl and inside div3),
so the run was on the default solver. Every npn13G2 with self-heating prints "temperature limiting
function received NaN" in the operating point (doc/notes/pfdcp-start.md).

**Cause.** Not found. The kit's self-heating term (selft=1) of the bias cell's HBTs is where it
shows; the transient passes the release once the four low-current ones run without it.

**Fix.** selft=0 on XQ1 and XQ2 (the Vbe/dVbe reference, about 8 uA each) and on XQfd and XQf
(the follower that feeds the tails' base current). Their dissipation warms them by under 0.5 K
(rth about 11.8 K/mW for Nx=1, 6-40 uW), so their currents move by well under 1%. The replica
tail XQr keeps selft=1: it runs at the CML unit current like the real tails, and heats as they do.
A 9 ns hand cut of run 1 (default solver) then passed the release; without the change it stopped
at 6.55 ns.

**Side effect.** The settle deck's operating point at ss then failed (gmin and source stepping
both), with "singular matrix" at the bias HBTs' internal nodes. It passed again without the
deck's `bypass=1`; `gmin=1e-15`, `gminsteps=100` and KLU did not help (5 ns hand cuts of the
settle deck at ss).
