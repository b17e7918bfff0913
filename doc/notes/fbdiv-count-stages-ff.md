# fbdiv: the fb/4 count stages did not divide at ff

**Seen.** In the spur bench at ff (-40 C, vdd 1.26 V), on the tree before the pfd and fb repairs,
successive fb edges lay within 1e-7 ps of each other, where tt and ss showed 2.49 and 3.08 ps
(`skew_step_ps`), and the sideband at fref/2 read -175.6 dBc. A hand copy of that run's spur_fb
deck with fbh and fbq written out (21 ns, ff) showed why: fb divided, but fbh stayed at
1.256-1.265 V and fbq at 1.260 V for the whole run. The two count stages (tspc_div2 on fb and on
fbh, rst tied low) never toggled.

**Cause.** Not found. fb toggled rail to rail with 4 ns periods, so the count stage had a clock.
Its output held high is the state it takes after the operating point with rst low. The ff
corner's fast devices and the keepers added for leakage at 125 C (doc/notes/fbdiv-tspc-leakage.md)
are where to look first.

**Consequence.** fbh and fbq are the two state bits that the logic reads, so at ff it would see
them stuck. For the spur, the missing alternation only removes the fref/2 sideband, which is why ff
reads its figure at fref.

**Status.** Open. On the merged tree (fb from a strong TSPC output) the spur bench at ff reads
successive fb edges 0.46 ps apart, which suggests that the count stages now toggle and load fb
by state. fbh itself was not written out in that run, so the point is not closed. The divider
bench, which starts the chain at every corner, is the place to check it.
