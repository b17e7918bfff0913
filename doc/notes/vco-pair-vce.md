# vco: the pair's own Vce under rce

**Seen.** With the amplitude loop the vco bench printed vce_min 0.727–1.037 V at every corner and
temperature (branch wt/vcocell), but it read the collectors against ec, the node below rce. The
pair's own emitters (ep) sit 0.2–0.3 V higher. Hand runs of the table deck at code 0, vctrl 0.95 V
gave v(tank) − v(ep) of 0.445 V at ff −40 °C and 0.187 V at ff 125 °C, with the tank at 2.35 Vppd.

**Cause.** Every table run starts oo at the rest found at code 8, 0.60 V, and lasts a few ns, far
shorter than the loop's settling of about 0.3 µs. At code 0 the coil's Rp is highest, so the same
tail drives a larger swing than the loop would settle to, and the collector's trough comes near the
emitter.

**Fix.** The bench now reads v(tank) − v(ep). A rest found for each code (or for the ends of the
band) would make the row that of settled oscillation, at a run or two a point more; it is not
built, so the row stands with the figure the bench prints.

**Attempts at the row so far.** Each with the least Vce of the pair at ff:
- Ten tail units, k 0.40, no amplitude control: 0.176–0.183 V at ff (vco bench on 89501b1,
  doc/notes/vco-startup-gain.md).
- Six tail units: 0.492 V at ff −40 °C, but a start-up gain far under 2 at ss (same note).
- Sixteen units under the amplitude loop, k 0.44, rce 100 Ω: 0.188, 0.243 and 0.306 V at ff, tt
  and ss 125 °C and 0.445–0.469 V at −40 °C in the bench (CI rehearsal of 5e028f2), 0.249 V at
  ff 125 °C settled from en (this note).
- vbb at 0.82·vcc under the amplitude loop: every transient stopped at its first step at ss
  −40 °C, because the buffer's level saturated the dividers' input (doc/notes/vco-amplitude-loop.md).

The next attempt is the buffer's own base network, so that the pair's bases can sit lower.
