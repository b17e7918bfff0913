# loop: closed on behavioural blocks, then swapped for transistors

Each step is a run of `make loop-behavioural SWAP=N` (benches/loop_behavioural.sp, tt, 3 us,
10 ps maximum step) or of the transistor loop (benches/loop.sp, `make loop CORNER=tt`). The
behavioural oscillator has the vco bench's gain at tt (205 MHz/V, 8.0 GHz at 0.426 V on code 6);
every swap starts from the same state: vctrl at the lock voltage, the first phase errors at about
+1.3 ns. Figures from benches/loop_post.py (`--ratio 1` for the behavioural deck): lock time to
within 10 ps of the final offset; offset and peak-to-peak over the last 100 ns; ripple over the
last 100 ns.

| step | blocks in transistors | lock time | static phase offset | phase p-p | ripple at fref |
|---|---|---|---|---|---|
| 0 | none (ideal PFD and pump, ideal R/C, behavioural oscillator and /32) | 1341 ns | −0.79 ps | 0.11 ps | 0.00 mV |
| 1 | lpf (rppd, cap_cmim) | 1333 ns | −1.35 ps | 0.08 ps | 0.00 mV |
| 2 | lpf, pfd (ideal pump on its up/dn) | 1341 ns | −12.92 ps | 0.003 ps | 0.004 mV |
| 3 | lpf, pfd, cp, bias | 1361 ns | −1.39 ps | 0.0005 ps | 0.076 mV |
| 4 | every block (benches/loop.sp, started in step, 4 ps step) | 247 ns | −37.6 ps | 3.15 ps | 0.115 mV |

What each swap changed:
- **lpf**: nothing that matters (the cells' R and C are within 0.1% of the ideal values at tt).
- **pfd**: a static offset of −13 ps (fb early). Its flops release unequally, so the net charge
  of an ideal pump crosses zero at a skew of about +11 ps (doc/notes/pfd-reset-nonlinearity.md).
  The first microsecond also differs (+457 ps at 0.5 us against −229 ps): the pfd cell starts
  from its own operating point, and the ideal pump, which has no compliance limit, took vctrl
  down to −0.29 V on the first cycles.
- **cp and bias**: the offset falls back to −1.4 ps (the real pump's small up/down difference
  and its charge injection work against the PFD's), and a ripple of 0.08 mV appears at fref
  (−90 dBc with the behavioural oscillator's gain).
- **oscillator and feedback chain** (the last step, both together: an 8 GHz run costs about an
  hour, so the two did not go in one at a time): see the transistor loop's row, which starts in
  step (benches/loop.sp) rather than 1.3 ns out, so its lock time is not comparable with the rows
  above. It settles from the in-step start to a static offset of −37.6 ps (fb early), much larger
  than step 3's −1.4 ps: the real feedback edge (cml2cmos and TSPC, 20–30 ps edges) and the
  pump at 0.49 V rather than at the behavioural deck's own point are the first suspects, not yet
  separated. vctrl also swings by about +45 / −30 mV between 70 and 120 ns after the loop closes
  (doc/plots/lock_tt.png), not yet traced. That drift of 40 ps over 0.4 us is what fails the lock_freq row (79.8 ppm over the
  last 0.5 us; −7 ppm over the last 100 ns).
