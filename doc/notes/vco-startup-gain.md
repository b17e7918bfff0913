# vco: start-up gain under 2 and the pair saturated at ff

**Seen.** The vco bench (signoff sim, tt, commit 89501b1) prints startup_gain 1.572 at −40 °C and
1.568 at 125 °C, and vce_min 0.274 V and 0.263 V, both at code 0, vctrl 0.95 V. Hand runs of the
bench's gain deck and table deck on the same cell gave a gain of 1.346 at ss 125 °C and 1.796 at ff
−40 °C, and a least Vce of 0.183 V at ff −40 °C and 0.424 V at ss 125 °C (code 0, vctrl 0.95 V).
The definitions are in doc/vco.md.

**Cause.** At ss 125 °C, code 15, vctrl 0.25 V the tank's own loss is 132.5 Ω differential at
7.07 GHz. The coil accounts for about 275 Ω of it (Q of 8.8 at that frequency), and the bank's on
switches, the varactor, the base network and the pair's own losses for the rest. The pair (gm
51 mS a device, k 0.397) gives −98 Ω. At ff the same tail drives a tank of higher Rp at 9 GHz to
2.86 Vppd, so the collector's trough comes within 0.18 V of the emitter.

**Attempt: a larger tail.** Tail units changed in both tail devices (hand runs, copies of the
cell):

| tail units | gain, ss 125 °C | tank loss | least Vce, ff −40 °C, code 0, 0.95 V |
|---|---|---|---|
| 6 | not run | not run | 0.492 V |
| 8 | not run | not run | 0.292 V |
| 10 (the cell) | 1.346 | 132.5 Ω | 0.183 V |
| 12 | 1.392 | 120.2 Ω | 0.164 V |
| 14 | 1.419 | 110.1 Ω | 0.162 V |
| 16 | 1.434 | 101.7 Ω | not run |

60% more current raises the gain by only 7%, because the loss grows with the pair's current (the
base's diffusion capacitance and its current through the base and emitter resistance). At ff the
pair leaves saturation only below about 7 units. A tail stepped with the band cannot meet both
rows, since code 15 at ss and code 0 at ff would need more and much less current.

**Attempt: stronger base coupling.** The coupling capacitors from 5 µm to 6 and 7 µm a side:

| coupling | k | gain, ss 125 °C | least Vce, ff −40 °C, code 0, 0.95 V |
|---|---|---|---|
| 5 µm (the cell) | 0.397 | 1.346 | 0.183 V |
| 6 µm | 0.504 | 1.538 | 0.160 V |
| 7 µm | 0.590 | 1.665 | 0.145 V |

The gain rises with k, and the saturation at ff deepens with it.

**Open.** Neither the tail nor the coupling meets a gain of 2 at ss and 0.4 V at ff. What remains
is amplitude control (a large tail and k for the start, the tail then trimmed by a peak detector
on the tank) together with less loss in the tank at the high codes. Neither is built. Note also
that the tail node ec reached 1.68 V and the pair's Vce 1.49 V at tt −40 °C, code 0, against the
1.6 V "Maximum collector-to-emitter voltage" of the npn13G2 model card; the bench does not print
these.

**Note.** The explanation under "a larger tail" is wrong (design review C7): the printed gain counts
the pair's own emitter loss as tank loss. With the tank alone the gain at ss 125 °C is 2.22 on the
present cell (16 units, k 0.44, hand deck, doc/vco.md).

**Fix.** A 16-unit tail under an amplitude loop (doc/vco.md, doc/notes/vco-amplitude-loop.md).
The least Vce the bench prints is 1.04 V at ss 125 °C, 0.86 V at ff −40 °C, 0.73 V at ff 125 °C
and 0.86–1.02 V elsewhere. That figure includes rce's drop, and the pair's own Vce is lower: at
ff 125 °C, code 0, vctrl 0.95 V it reaches 0.19 V with the bench's start (doc/vco.md).
