# vco: start-up gain under 2 and the pair saturated at ff

**Seen.** The vco bench (signoff sim, tt, commit 89501b1) printed startup_gain 1.572 at −40 °C and
1.568 at 125 °C, and vce_min 0.274 V and 0.263 V, both at code 0, vctrl 0.95 V. Hand runs of the
bench's gain deck and table deck on the same cell gave a gain of 1.346 at ss 125 °C and 1.796 at ff
−40 °C, and a least Vce of 0.183 V at ff −40 °C and 0.424 V at ss 125 °C (code 0, vctrl 0.95 V).
The definitions are in doc/vco.md.

**The first measure was wrong.** Those gains divided the pair's gm·|k|/2 by Re Y + gm·|k|/2, so
whatever the pair loses to its own base and emitter resistance and its diffusion capacitance was
counted as tank loss. The bench now takes the tank's loss from a second .ac with the pair and its
coupling capacitors removed, and the gain is 1 − Re Y / G_tank. At ss 125 °C, code 15, vctrl
0.25 V (vco bench on 8519e4d) the tank alone is 222.0 Ω differential at 7.073 GHz, Re Y with the
core in is −383 Ω, and the gain is 1.580 where the old measure gave 1.346 (the same bench on
9e18ace). The core's net resistance, −140.5 Ω, is the pair's negative resistance with its own
losses.

**Cause.** The tank is lossy at the bottom of the band. The coil alone is about 275 Ω there (Q of
8.8 at 7.07 GHz), and the bank's on switches and the varactor bring it to 222 Ω.
The pair (k 0.397) does not reach twice that conductance with a tail of ten units. At ff the same
tail drives a tank of higher Rp at 9 GHz to 2.86 Vppd, so the collector's trough comes within
0.18 V of the emitter.

An earlier version of this note said that the tank's loss grows with the pair's current, which is
why more tail seemed to buy little gain. The split shows that it does not: the tank alone stays
at 222–223 Ω from 10 to 16 tail units, and only the pair's own loss was growing.

**Attempt: a larger tail.** Tail units changed in both tail devices and their emitter resistors.
The gains are hand runs of the bench's two gain decks (8519e4d) on copies of the cell, ss 125 °C,
code 15, vctrl 0.25 V. The old measure and the Vce column are from the earlier hand runs.

| tail units | gain, ss 125 °C | old measure | tank alone | with the core | least Vce, ff −40 °C, code 0, 0.95 V |
|---|---|---|---|---|---|
| 6 | not run | not run | not run | not run | 0.492 V |
| 8 | not run | not run | not run | not run | 0.292 V |
| 10 (the cell) | 1.580 | 1.346 | 222.0 Ω | −383 Ω | 0.183 V |
| 12 | 1.724 | 1.392 | 222.3 Ω | −307 Ω | 0.164 V |
| 14 | 1.846 | 1.419 | 222.6 Ω | −263 Ω | 0.162 V |
| 16 | 1.951 | 1.434 | 222.9 Ω | −234 Ω | not run |

A tail stepped with the band still cannot meet both rows, since code 15 at ss needs more current
than the cell has and code 0 at ff needs much less.

**Attempt: stronger base coupling.** The coupling capacitors from 5 µm to 6 and 7 µm a side, the
gains again from the two gain decks and the other columns from the earlier hand runs:

| coupling | k | gain, ss 125 °C | old measure | least Vce, ff −40 °C, code 0, 0.95 V |
|---|---|---|---|---|
| 5 µm (the cell) | 0.397 | 1.580 | 1.346 | 0.183 V |
| 6 µm | 0.504 | 1.997 | 1.538 | 0.160 V |
| 7 µm | 0.590 | 2.327 | 1.665 | 0.145 V |

The gain rises with k, and the saturation at ff deepens with it.

**Fix.** A 16-unit tail under an amplitude loop, with k 0.44 (doc/vco.md,
doc/notes/vco-amplitude-loop.md). The tank-alone gain at ss 125 °C is 2.23 (vco bench on the
merged cell). The pair's least Vce is the subject of doc/notes/vco-pair-vce.md.
