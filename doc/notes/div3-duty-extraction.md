# div3: duty on the extraction, and the clock's share

On the drawn block's extraction the duty row gets much worse than on the schematic. At ss,
125 °C, 20 samples, div3's duty at 8.0 GHz has σ 1.47% (mean 50.51%) against 0.68% on the
schematic, and the clock at div3's input falls to 532–570 mVppd (586–630 on the schematic). The
extraction carries 627 fF of wiring against the schematic's 134 fF of estimates: qa and mb hold
35 fF a side (8 fF estimated), or 50 fF (4 fF) and inp/inn 28 fF (12 fF). Slower latch and OR
edges turn every offset into more time, and the heavier clock load slows the buffer's falling
edges, which its tails' current sets.

## Which devices

We switched the kit's mismatch off (`mm_ok=0`) on parts of the duty bench's copy of the
oscillator's buffer, one part at a time, with the same seeds. Each row is
`signoff sim <scratch copy of signoff/fumarole.toml> duty --corner ss --at temp=125 --samples 20`
on the integration tree of commit e53a5d8 (div3 extracted); mean and σ at 8.0 GHz read from each
sample's log.

| copy | div3 mean | div3 σ | pins mean | pins σ |
|---|---|---|---|---|
| as built | 50.51% | 1.47% | 51.07% | 2.39% |
| followers without mismatch | 50.76% | 1.02% | 51.12% | 1.81% |
| tails without mismatch | 50.47% | 0.69% | 51.19% | 1.64% |
| tails as two separate units a side | 51.01% | 0.93% | 51.56% | 1.72% |
| tails and followers as two separate units a side | 50.70% | 0.92% | 51.14% | 1.58% |

The buffer's tails carry the largest share. A tail of Nx=2 is one instance, so its current
mismatch is one draw; two Nx=1 units with their own emitter resistors carry the same current and
halve the variance. Splitting the followers as well adds base capacitance behind the 0.15 pF
coupling and shows no gain in 20 samples, so only the tails were split, in cells/vco.sp and in
the bench's copy alike (commit 9958fc8). The copies with new instances draw new offsets, so
their σ differ by sampling noise too (about −24% and +46% at 95% for 20 samples).

## What is left

With perfect tails, div3 and its loads still give σ 0.69% and a mean 0.5% above 50% on the
extraction. The mean offset is systematic: the schematic's mean was within 0.1% of 50%, and the
OR's edges now see 50 fF. The next steps are a shorter layout of the edge-setting nets (the
layout's attempt is in the note on the layout) and more tail current in the buffer, which the
power goal (47 mW at tt, 45.7 used) leaves little room for.
