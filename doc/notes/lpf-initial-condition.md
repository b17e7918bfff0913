# lpf: .ic on vctrl and nz does not hold with `uic` (bench fact)

**Seen.** A transient with `.ic v(vctrl)=0.6 v(nz)=0.6` and `tran ... uic` started with vctrl at
0.02 V.

**Cause.** The kit's cap_cmim is a 55 mΩ resistor into the capacitor's internal node; with uic
that internal node starts at 0 V and pulls the plate to it at once.

**Fix.** Use `.ic` without `uic` (ngspice then solves the operating point with those nodes
held), and put `.ic` only on vctrl and nz: an `.ic` on the pump's internal nodes (dum, nr, inp)
pinned the replica loop at a wrong point and it needed more than 10 ns to recover.
