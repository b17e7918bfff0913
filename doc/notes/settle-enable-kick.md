# settle: the pump's enable kick pulls vctrl the wrong way for 30 ns

**Seen.** In the settling deck on the pump and PFD before their repair, fb started 400–420 ps
behind ref, which asks for up current, yet vctrl fell for the first seven reference cycles:
600.0 to 584.1 mV by 24 ns at ss (settle bench, ss, before the merge of the repaired pump) and to
585.9 mV by 27 ns at tt (hand run of the same deck, 40 ns). That is about −1 pC on the filter where
the phase error alone would have put about +0.6 pC. From about 35 ns the up pulses took over and the
loop went on to lock at both corners (doc/settle.md).

**Cause.** The one the design review gives as L2: the pump's source gates, parked at vdd in hold,
dump their charge onto icp_ref when en rises; the amplifiers biased from that line lose their
bias, the dummy node wanders, and each cycle's pulses leave charge of the wrong sign on vctrl until
the line recovers.

**Fix.** The repaired pump (amplifiers on iamp_ref, sources kept on in hold and steered to the
dummy node) came with the merge of main. With it vctrl rises from the first edge: +20 mV on C2 at
the first edge for 378 ps of lag, and no charge of the wrong sign after it (settle bench, ff, merged
tree). The loop still locks from either start, so the settle rows never saw the kick.
