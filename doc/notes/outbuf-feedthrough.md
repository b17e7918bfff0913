# outbuf: feed-through of unselected inputs

**Seen.** Hand bench of the first outbuf: all three inputs driven at once by ideal 600 mVppd
differential sines at vcc − 1.0 V (4.08, 2.72 and 1.36 GHz), one input selected, 150 fF per side,
vbn_cml ideal (tt 0.94 V, ss 0.8606 V, ff 0.9914 V). Tones of the unselected inputs in the
differential output, from an FFT over whole cycles:

| selected | corner | other tones |
|---|---|---|
| /2 (4.08) | tt / ss / ff | 2.72 GHz −45.6 / −41.2 / −49.5 dBc; 1.36 GHz −50.4 / −45.7 / −54.5 dBc |
| /3 (2.72) | tt / ss / ff | 4.08 GHz −45.2 / −41.4 / −48.7 dBc; 1.36 GHz −43.5 / −39.9 / −47.1 dBc |

In the output path with real dividers (hand deck from the outbuf bench's sel3 deck, ss,
8.16 GHz, /6 already gated), the /2 tone left the /3 output's rising edges alternating by
1.57 ps p-p. With outbuf's /2 inputs held at a DC level and the /2 divider still running, the
error fell to 0.018 ps, so the whole of it came through the select pair.

**Cause.** An unselected pair has no tail current, but its inputs still reach the shared select
loads through each device's base-collector capacitance and through the small emitter current
that recharges its floating tail node at the input's peaks. The /2 path always runs, because it
feeds the loop.

**Fix.** Each select pair that can run unselected (/2 and /3) has a twin pair with its tail
always off and its collectors crossed, which puts the same charge into the opposite load. Same
hand deck with the twins: 0.016 ps. The outbuf bench gives at most 0.058 ps over tt, ss and ff
(doc/outbuf.md).
