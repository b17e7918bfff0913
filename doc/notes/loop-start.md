# loop: the whole deck stopped at its first time step

**Seen.** The first whole-loop deck (benches/loop.sp with every cell, tt) stopped at the
transient's first point: "Timestep too small; time = 2.5e-14 ... trouble with
xip.xfb.xd1.xqdm1" (cml_div2 #1), after "The temperature limiting function received NaN". It
did so with and without the oscillator's kick, with `.options noopiter`, `gmin=1e-10` or
`rshunt=1e12`, and with self-heating off in every npn13G2 (`selft=0`, then in xd1.xqhm1). Hand
decks at tt.

**Cause, as far as it was traced.** The operating point held the dividers in reset: the
retiming flip-flop has no reset, and the operating point put its q (the dividers' rst) high. A
deck of the oscillator and cml_div2 #1 alone starts with rst high or low; the oscillator with
#1 and #2, or with the whole chain, stops at the first step when rst is high at the operating
point and starts when it is low (the same decks, rst 0 or 1.2 V). The chain's own hand bench had
found the same (doc/notes/fbdiv-reset-convergence.md). Why the reset state defeats the first
Newton step inside the VBIC model was not traced.

**Fix (in the deck).** The loop deck starts with the dividers out of reset: `.ic` on retime's
slave node (q = 0) and divrst low; divrst rises at 0.5 ns, so retime resets the chain at the
first reference edge (2 ns), and releases it at the next edge after trel (6 ns). The deck then
runs (tt). A cell-level fix, so that any deck may start in reset, is still open: it belongs to
cml_div2's reset branch (pending row `loop-start-reset` until it is made).

**Seen again, after the fix.** With the loop deck's time step changed (doc/notes/loop-runtime.md)
the first step failed again in three of five starts, each somewhere else: with a first step of
5 ps (xip.xbias.xq1) and 4 ps (node xip.icp_ref) in run 1; with a first step of 2.5 ps and a
5 ps maximum, in run 2 (node xip.icp_ref), whose only change from run 1 is the lock voltage on
vctrl. Hand copies of that run 2 start (hand decks, tt, 1 ns) stopped as well with
`itl4=100`, without the .ic on retime, with vctrl held by a source that lets go at 10-30 ps in
place of its .ic, and with self-heating off in every npn13G2 (which ends the model's NaN message
but not the failure). The run at a first step of 2.5 ps and a 4 ps maximum started in all three
of its runs, and it is the committed deck. The cause is open (pending row `loop-start-reset`):
the operating point is reached only by gmin stepping, with singular-matrix warnings at
xip.xbias.vcn and inside div3, so the first places to look are the bias cell's cascode nodes and
div3's NOR when their operating point is ill-defined.
