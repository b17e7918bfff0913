# spur: the locked deck's start put a period of pump current on vctrl

**Seen, first form.** The first locked deck of the spur bench (filter on vctrl, C1 and C2
started at the lock voltage 0.4265 V, PFD enabled from t = 0) read vctrl 0.338 V at 2 ns and
0.317 V at 5 ns, before the reference's first edge at 2.99 ns had any effect. It came back to
0.417 V by 40 ns as C2 shared its charge with C1, and ended 14.7 mV below the start at 320 ns
(`signoff sim signoff/fumarole.toml spur --corner tt`). The operating point had left the PFD's
dn flop set, so the pump sank its full current until the first reference edge.

**Seen, second form.** The PFD's en was then held low until 0.5 ns before fb's first edge, with
the reference's first edge placed beside it. That was clean at tt and ff, but at ss the PFD
ignored the edge that came first:

| tree | en rises | first edges | what the PFD did | charge on vctrl |
|---|---|---|---|---|
| before the repairs | 2.705 ns | fb 3.185 ns, ref 3.215 ns | missed fb (0.48 ns after en); up on until fb's next edge | +545 fC, vctrl +110 mV |
| merged | 1.181 ns | ref 1.341 ns, fb 1.661 ns | missed ref (0.16 ns after en); dn on until ref's next edge | -575 fC, vctrl -107 mV |

On the merged tree fb's first edge also lies 0.33 ns late against the grid of the later ones
(5.330, 9.331 ns). After either kick the pump's charge a cycle rang for 100-200 ns at ss, because
vctrl had moved by about 0.1 V and the pump's mismatch moves with it. The skew run (spur_skew)
then measured its 6 cycles inside that ringing, so its correction was wrong, and the locked run
left +0.16 fC (before the repairs) and -6.6 fC (merged) a cycle. These were hand copies of the
bench's spur_lock deck with up, dn and the pump current written out, and the bench's own
waveforms, ss.

**Cause.** The operating point fixes no state for the PFD's flops. After en rises, the PFD needs
about half a nanosecond at ss before it responds to an edge. Whether that delay matters in the IP
was not examined here. In the bench it turned one missed edge into a whole period of pump
current.

**Fix.** The locked decks hold the PFD's en low until half a period after fb's first edge,
which puts the release 2 ns from any edge. The first edges that the PFD sees are then a
reference edge and an fb edge on the later grid, both at the placed skew. The figures in
doc/spur.md come from the bench in this form.
