# pfdcp: the charge-against-skew deck stopped in its HBTs

**Seen.** The first charge-against-skew deck of the PFD and pump (benches/pfdcp.py, tt) took fb
from cml_div2 #3 and #4 driven by a 2 GHz sine, cml2cmos and the TSPC stages, with the bias cell
in the transient, at a 10 or 20 ps maximum step. It stopped with "Timestep too small ... trouble
with" an npn13G2 of the bias cell (xq1, xqr or xqfd) at 0.15 to 5.5 ns, at points where nothing
switched. Short runs of 3 ns at 20 ps with one option changed each: `klu`, no `trtol`,
`gmin=1e-10`, `abstol=1e-10` and `chgtol=1e-16` stopped at 0.13 to 1.0 ns; `reltol=1e-4` ran the
3 ns but stopped the whole run at 11.5 ns in xd3. With the bias cell's outputs held by sources
(its operating point), the run stopped at 134 ns in xd3.xqdm1. Hand decks at tt.

Every deck that holds an npn13G2 with self-heating on (the kit's default) prints "The
temperature limiting function received NaN" during its operating point, a single transistor
biased by two resistors included, and the operating point then converges by gmin stepping.
That alone stops nothing: the whole loop deck prints it and runs.

**What ran through.** The same 232 ns run with self-heating off in every npn13G2 (`selft=0`);
and, with self-heating on, the deck whose chain starts at cml2cmos, driven by a 500 MHz CML
square wave (40 ps edges, 100 ohm), at a 10 ps and a 5 ps maximum step.

**Fix.** The bench keeps the second form: fb's edge and load are those of the loop (cml2cmos,
the TSPC /2 and the two count stages), icp_ref is held by a current source set from the bias
cell's operating point with the pump on it, and the only HBTs left are cml2cmos's. The cells
keep self-heating on: turning it off would change every figure measured so far.

**Narrowed, not solved.** A 3 ns deck of the bias cell, cml_div2 #3 and #4 on its vbn_cml from
the 2 GHz clock, cml2cmos and the three TSPC stages (no PFD or pump, reference quiet) stops at
0.13 ns in xbias.xqr at a 20 ps maximum step; without the TSPC stages, or without the dividers,
it runs. The TSPC stages share no node with the bias cell but the supplies, which are ideal: the
failure follows the matrix, not a signal. On the deck with the PFD and pump (stops at 0.51 ns),
`method=gear`, `trtol=1`, `itl4=200`, `rshunt=1e9`, `xmu=0.4` and `bypass=0` each still stopped
it at 0.13-1.0 ns; `vntol=1e-7` ran the 3 ns, but the long run with it stopped at 5.5 ns (10 ps
step) and 6.0 ns (20 ps) in xbias.xqr.

**Still open.** The cause inside the HBT model at 10 to 20 ps steps is not found. The pending
row `loop-start-reset` holds it together with the loop deck's first-step failures.
