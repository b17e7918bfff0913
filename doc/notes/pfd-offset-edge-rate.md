# pfd: the static offset moves with the reference's edge

**Seen.** The charge-against-skew search (benches/pfdcp.py) drives the PFD's ref pin with an
ideal 20 ps ramp. The spur bench's reference is a source with 60 ps ramps behind 50 ohm, with
300 fF on the pin, and reaches vdd/2 on the pin 44.4 ps after its ramp starts. Placed at the
search's offset (vdd/2 on both pins), that reference left a net charge on vctrl every cycle, and
the measured slope moved the zero by well over the goal's ±5 ps (runs spur_skew and spur_lock
of `signoff sim signoff/fumarole.toml spur --corner tt`):

| tree | search's offset | charge there with this reference | correction | charge left in the locked run |
|---|---|---|---|---|
| before the repairs | -33.59 ps | -3.77 fC a cycle | +13.5 ps | -0.08 fC a cycle |
| merged (equal input buffers, fb from a strong TSPC output) | -1.52 ps | -4.31 fC a cycle | +15.9 ps | +0.02 fC a cycle |

The first form of the spur bench placed the reference at the search's offset alone. Its filter
then took the -3.8 fC on C2 every cycle, and vctrl carried a sawtooth whose fundamental, 0.318 mV
at fref, gave -77.6 dBc. At the corrected skew the same tree read 0.075 mV (-90.1 dBc), so most
of the first figure came from the bench and not from the pump.

**Cause.** Not isolated. The equal input buffers did not remove the shift, so it does not come
from a difference between the two inputs. What remains is the edge itself. The benches read
both pins at vdd/2, and a buffer whose switching point lies away from vdd/2 fires at a time
that depends on the edge's slope. fb's edge is fast and the reference's is slow.

**Consequence.** On the merged tree the PFD and pump rest with fb about 14 ps behind a reference
of this kind (`skew_ps` = +14.2 ps at tt), while the search reads -1.5 ps. The static offset of
the PFD and pump is therefore a property of the reference's edge as well as of the cells. A
datasheet figure must name the edge it was measured with.

**Fix in the bench.** The spur bench measures the net charge with its own reference at the
search's offset (run spur_skew, vctrl held) and moves the reference by that charge over the
search's slope before the locked run. The locked run then reads the charge it leaves as
`charge_fc`.
