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
