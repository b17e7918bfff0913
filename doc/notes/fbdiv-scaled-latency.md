# Scaled chain: fb's first edge one input cycle later

**Seen.** With stages 2 to 4 at scaled tails and the count still started 11 cycles on, the
divider bench at tt put fb's first edge 32.4 input cycles after the release at 8 GHz, against
31.3 on the chain of unit stages (divider bench at tt, branch wt/relock at fed56c4). The extra
137 ps would have moved the wake skew at tt from −28.7 to +110.9 ps to about +108 to +248 ps,
past the ±150 ps bound.

**Cause.** The switching pairs keep Nx = 1 while the loads grow two, four and eight times, so
each scaled latch is slower by its load's RC. Stage 4, with 4.7 kΩ loads and 64 µA followers
into the converter, adds most of it. The chain's speed is not at risk (fmax 14 GHz at every
corner), only its latency after a reset.

**Fix.** The count starts 12 cycles on instead of 11. The links xd3 to xd4 and xd4 to the
converter are crossed, and xd1 to xd2 and xd2 to xd3 are straight again. The divider bench at
tt then gives 31.4 cycles at 8 GHz and the wake bench −18.1 to +126.2 ps (branch wt/chain at
0838d8b).
