# pfd: the slow feedback edge set the static offset (fixed)

**Seen.** The PFD and pump with the feedback chain's own last stages rested with fb 33 ps ahead of
the reference at tt (loop bench, pfd+cp part), against a goal of 5 ps.

**Cause.** fb left the TSPC stage with a 156 ps edge against 20 ps on ref, so the fb flop fired
late, and the next TSPC's clock, which hangs on fb, loads it differently in each state.

**Fix, in steps (pfd+cp deck of benches/pfdcp.py at tt, vctrl held at 0.572 V):**

| step | fb edge (10-90%) | offset |
|---|---|---|
| first loop | 156 ps | -33.1 ps |
| equal two-inverter buffers on ref and fb inside the pfd; fb/4 stages on fbb | 63 ps | -6.9 ps |
| the same with the up dummy switch at 8 units | 63 ps | -22.7 ps |
| fb from the first TSPC's qb, sized 4x; fb/4 stages on fb | 46 ps | -1.3 ps |

The fb/4 stage on the strong fb alternates fb's period by +-0.6 ps (the review measured +-2.3 to
2.85 ps with it on the weak output). A reset gate acting on the outputs (q = nor(c, rst), qn =
nand(b, rstn)) was tried for the PFD's gain and dropped: qn then released one inverter after q,
the pump's switch pairs no longer switched together and the charge at zero skew went from -4 to
-16 fC a cycle.
