# vco: the pair's own Vce under rce

**Seen.** With the amplitude loop the vco bench printed vce_min 0.727–1.037 V at every corner and
temperature (branch wt/vcocell), but it read the collectors against ec, the node below rce. The
pair's own emitters (ep) sit 0.2–0.3 V higher. Hand runs of the table deck at code 0, vctrl 0.95 V
gave v(tank) − v(ep) of 0.445 V at ff −40 °C and 0.187 V at ff 125 °C, with the tank at 2.35 Vppd.

**Cause.** Every table run starts oo at the rest found at code 8, 0.60 V, and lasts a few ns, far
shorter than the loop's settling of about 0.3 µs. At code 0 the coil's Rp is highest, so the same
tail drives a larger swing than the loop would settle to, and the collector's trough comes near the
emitter.

Settled, the pair still saturated at ff 125 °C (0.249 V, run from en). The least Vce is
Vbe − Vbc_max with Vbc_max = (1+k)·A − (vcc − vbb), and vbb at 0.92·vcc, which the buffer on the
same bases needed for the dividers' level, left vcc − vbb at 0.21 V against (1+k)·A of 0.73 V.

**Fix.** The pair's bases sit at 0.84·vcc, and the buffer's followers are coupled from them and
biased at 0.92·vcc of their own, so the dividers keep their level. rce only moves the tail's collector,
so it came down to 50 Ω, about what keeps the tail's Vce under 1.6 V at ff 125 °C (1.625 V
without rce in a stand-in run of design review D1), leaving the tail more headroom cold. The bench reads v(tank) − v(ep), and it now reads every table point at its own rest.
Each point's run starts oo at a guess carried on from the codes before it, and a point whose
detector error over the measured window exceeds 2 mV (about 1% of the swing) is run again at a
secant step. Over a corner-temperature this takes 60–66 runs for the 48 points.

**Attempts at the row so far.** Each with the least Vce of the pair at ff:
- Ten tail units, k 0.40, no amplitude control: 0.176–0.183 V at ff (vco bench on 89501b1,
  doc/notes/vco-startup-gain.md).
- Six tail units: 0.492 V at ff −40 °C, but a start-up gain far under 2 at ss (same note).
- Sixteen units under the amplitude loop, k 0.44, rce 100 Ω: 0.188, 0.243 and 0.306 V at ff, tt
  and ss 125 °C and 0.445–0.469 V at −40 °C in the bench (CI rehearsal of 5e028f2), 0.249 V at
  ff 125 °C settled from en (this note).
- vbb at 0.82·vcc under the amplitude loop: every transient stopped at its first step at ss
  −40 °C, because the buffer's level saturated the dividers' input (doc/notes/vco-amplitude-loop.md).
- The pair's bases at 0.84·vcc, the buffer's followers coupled from them through 0.15 pF and
  biased at 0.92·vcc through 5 kΩ, rce 50 Ω, k 0.42 (5.8 µm coupling capacitors) and the set
  point falling with temperature (doc/notes/vco-set-point.md): least Vce 0.539, 0.439 V at ss and
  ff 125 °C, 0.625 V at ss −40 °C, each at code 0, 0.25 V, every point at its own rest, tail's Vce
  at most 1.416 V, startup_gain 2.158 at ss 125 °C (`signoff sim signoff/fumarole.toml vco
  --corner C --at temp=T` on 14c45cc).
- The same with 6.1 µm coupling capacitors (k 0.446 at ss 125 °C): the figures of the datasheet
  (Oscillator, "Results of the vco bench"), on 8201cb3. A larger k lowers the tank swing for the
  same base swing, which the detector holds, so the trough comes up (0.465 V at ff 125 °C) while
  the buffer keeps its swing.
