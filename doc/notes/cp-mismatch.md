# cp: up/down mismatch of plain mirrors (fixed with a replica loop)

**Seen.** Unit sources mirrored from the 20 µA diode (pmos 40u/0.7u, nmos 10u/1.5u, later
24u/4u): over vctrl 0.25–0.95 V at ss the down current rose 8–15% while the up current fell
3–4% (`unit2.sp`, `cp_dc_tb.sp`): up/down mismatch 6% at tt and 8.6% at ss at 0.95 V.

**Cause.** The kit's lv nmos has a low output resistance even at 4 µm length (the down unit
changes about 1% per 50 mV of drain voltage), and the nmos reference diode sits at its own Vgs,
not at vctrl. There is no room for a cascode on the up side (0.19 V at ss).

**Fix.** A replica branch (one up unit, one down unit, one unit switch each) whose middle node
nr is held at vctrl by an amplifier that sets the down sources' gate vbn: the down current
then equals the up current at whatever vctrl. Two details mattered:
- the main switches must be ten copies (m=10) of the replica's unit switch: one wide switch
  (16u, ng=4) against a 1.6u replica dropped some 20 mV less and left 1.5% of mismatch;
- the amplifier's own offset (diode-loaded vbn: 13 mV; five-transistor stages: see
  cp-replica-amp.md) shows up as mismatch once the up source enters its knee near 0.95 V.

Result (`cp_dc_tb.sp`, ideal 20 µA sink, code 4): mismatch within 0.41% (tt) and 0.76% (ss)
over 0.25–0.95 V. Not fixed: Icp itself falls at the top of the range (−5% at tt, −12% at ss
at 0.95 V), as the small up switch (hold leakage) and the source's knee take the headroom.
