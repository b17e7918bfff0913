# Wake: fb's first edge misses the reference by more than 150 ps at ss and ff

**Seen.** With the count started 11 oscillator cycles on (doc/wake.md), the wake bench puts fb's
first edge +313.7 to +449.6 ps from the nearest reference edge at ss and −313.0 to −168.8 ps at ff, against
−60.5 to +80.3 ps at tt and the design's own bound of ±150 ps (wake bench at each corner, branch
wt/relock).

**Cause.** The chain's latency from the release edge to fb's first edge differs by about 0.59 ns
between ss and ff, at the input's phase 0 and 8.0 GHz. The stage edges printed by the bench
split it:

| part | tt | ss | ff |
|---|---|---|---|
| retime, ref to rst (ps) | 122 | 166 | 91 |
| cml2cmos, q4 to c500 (ps) | 587 | 757 | 469 |
| fb stage, c500 to fb (ps) | 260 | 346 | 206 |

The CML stages start on the first oscillator edge after xd1's tail is released, and rb crosses
1.5 V 391 to 427 ps after rst falls at the three corners, so the count adds only whole cycles and
the oscillator's phase. A preset moves the latency by whole oscillator cycles at every corner
alike, so it can centre the spread but not narrow it. Its half-width (about 295 ps) and one
oscillator period (125 ps) together exceed the 300 ps wide bound.

**Attempts.**

- 11 counts on, as built: tt −60.5 to +80.3 ps, ss +313.7 to +449.6 ps, ff −313.0 to −168.8 ps.
- 12 counts on would move every skew 125 ps earlier: from the same runs, about ss +190 to
  +325 ps, ff −438 to −294 ps and tt −186 to −45 ps. That misses at tt as well, so it was not
  built.
- 12 counts on with the scaled stages 2 to 4, whose own delay took back the 125 ps (branch
  wt/chain at 0838d8b, wake bench at each corner): tt −18.1 to +126.2 ps, ss +405.6 to
  +575.4 ps, ff −335.2 to −155.6 ps. Built, because it keeps tt inside the bound. 13 counts would
  give about tt −143 to +1 ps, ss +281 to +450 ps and ff −460 to −281 ps from the same runs, a
  smaller worst case but only 7 ps of margin at tt.

**Fix.** Not found. The latency must track the corner less. The converter's delay is most of
it; a converter with a faster comparator than the current mirrors of cml2cmos, or a release
that the logic times from a measured pairing of fb and ref at a wake, would narrow it. The
pending row wake_skew holds the figures.
