# pfd: the static offset moves with the reference's edge

**Seen.** The charge-against-skew search (benches/pfdcp.py: the reference an ideal 20 ps ramp
on the PFD's pin) puts the zero of the net charge at -33.59 ps at tt, vctrl 0.4265 V. With the
spur bench's reference (a source with 60 ps ramps behind 50 ohm, 300 fF on the pin, 44.5 ps from
the source's ramp start to vdd/2 at the pin) placed at that same skew, read at vdd/2 on both
pins, the pump left -3.77 fC a cycle on vctrl. The measured slope there moves the zero by
+13.5 ps, to -20.2 ps, where the locked run left -0.08 fC a cycle (`signoff sim
signoff/fumarole.toml spur --corner tt`, runs spur_skew and spur_lock).

The first form of the spur bench placed the reference at the search's offset alone. Its filter
then took the -3.8 fC every cycle on C2, and vctrl carried a sawtooth whose fundamental, 0.318 mV
at fref, gave -77.6 dBc. At the corrected skew the ripple at fref is 0.075 mV (-90.1 dBc), so
most of the first figure came from the bench and not from the pump.

**Cause.** Not isolated. The PFD's ref and fb inputs are not buffered alike (design review L1),
so neither flop need fire at the vdd/2 crossing that the benches read, and a slower edge on ref
alone moves the zero. Which part of the ref path sets the 13.5 ps was not measured. The static
offset of the PFD and pump is therefore a property of the reference's edge as well as of the
cells.

**Fix.** The spur bench measures the net charge with its own reference at the search's offset
(run spur_skew, vctrl held) and moves the reference by that charge over the search's slope
before the locked run, which then reads the charge it leaves as `charge_fc`. The pfd's equal
input buffers (the repairs of the next stage) should remove most of the shift; the bench keeps
the correction because a user's reference will have its own edge.
