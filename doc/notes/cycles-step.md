# cycles: the oscillator alone stopped at ff with a 5 ps step

**Seen.** The cycles bench's first run at ff (-40 C) stopped in its first oscillator run (code 6,
vctrl 0.60 V, the oscillator and its divider loads alone) at 0.90 ns: "Timestep too small ...
trouble with xvco.xqe1", the step cut down to 6e-24 s. Hand copies of that deck, 3 ns each, ff:

| maximum step | options | result |
|---|---|---|
| 5 ps | trtol 20, reltol 2e-3 | stopped at 0.90 ns (xvco.xqe1) |
| 5 ps | trtol 20 | stopped at 0.93 ns (xvco.xq1) |
| 5 ps | reltol 2e-3 | stopped at 1.35 ns (xvco.xqe1) |
| 5 ps, first step 2.5 ps | trtol 20, reltol 2e-3 | stopped at 0.91 ns (xvco.xqe1) |
| 5 ps | none | stopped at 1.10 ns (xvco.xq2) |
| 4 ps | trtol 20, reltol 2e-3 | ran |
| 2.5 ps | trtol 20, reltol 2e-3 | ran |
| 2.5 ps (the vco bench's) | none | ran |

**Cause.** Not traced. The step collapses at once, as in the other self-heating HBT failures
(doc/notes/pfdcp-start.md): the deck prints "The temperature limiting function received NaN" in
its operating point, and the failure follows the step size, not the options.

**Fix.** Every deck of the cycles bench (the oscillator alone and the whole loop) runs at a 4 ps
maximum step, so the lock voltage that the short runs find holds the same integration shift as
the closed run. That costs about 18% more than 5 ps on the whole loop (doc/notes/loop-runtime.md).
