# model: the offset deck's operating point failed at ss

**Seen.** The model bench at ss (125 °C, vdd 1.14 V) stopped in benches/pfdcp.py's first deck
(pfdcp_fb: cml2cmos, the TSPC stages, the PFD and the pump, reference quiet): dynamic and true
gmin stepping and source stepping failed, then "Timestep too small; initial timepoint: trouble
with xc.xq1", an npn13G2 of cml2cmos. The deck had never run at ss; the loop bench runs at tt only.

**Tried.** Operating points of that deck at ss, one option each: `rshunt=1e12`,
`itl1=500 gminsteps=50`, `srcsteps=50 itl6=200` failed; `gmin=1e-15` converged (fb at vdd,
cml2cmos's output at 0 V), and the 20.8 ns transient then ran with fb's edges 4.000 ns apart
(hand runs of the bench's own deck).

**Fix.** model/fit.py hands benches/pfdcp.py a header that includes the corner's header and adds
`.option gmin=1e-15`. A smaller gmin adds less conductance across the junctions, so it makes the
deck no less exact. The other corners run with the same header.
