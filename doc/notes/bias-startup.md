# bias: slow and incomplete start-up of the HBT core

**Seen.** First transient from en (hand deck `tr_tt.sp`, tt 27 C, and `tr_ss.sp`, ss 125 C): after 400 ns
vset was 0.22 V (tt) and 0.16 V (ss) instead of 0.6 V, and still creeping up.

**Cause.** Three faults stacked:
1. With Ra = Rb and Na = Nb, the current-mode core has a neutral state at low current (both sides are
   only resistors, loop gain exactly one), so once the start-up let go the current grew very slowly.
2. The start-up sense (MS6 on node ni) let go too early: the cascode gate of the nmos mirror was taken
   from the ladder, which is itself fed by the core, so at start the mirror was starved, ni rose to
   1.6 V (too high for an lv gate as well) and told the start-up the core was running.
3. The kick device (MS7, 1u/1u) needed 60 ns to pull the gates of about 1 pF of hv pmos.

**Fix.** Nb made 1.4x Na (loop gain above one at low current; R1 refitted for a flat Icp*R); the mirror's
cascode gate made from the mirror's own current (vcn = ni + I*Rc, Rc 12 kOhm) instead of the ladder;
MS5/MS6 sized so that sy stays high until the core carries a few uA; MS7 2u/0.5u. Settling to 1% is now
130 ns or less at tt, ss, ff and tt/ss/ff at -40 and 125 C (`tr_*.sp`).

A 4u/0.5u kick device made ngspice stop with "timestep too small" in Q1 at tt 125 C; 2u/0.5u runs.
