# measure: ripple amplitude low by a factor (the DFT of straight pieces)

**Seen.** `ripple_amplitude` on `tests/cases/ripple.txt` (4 mV at 250 MHz, uneven 5–35 ps steps)
gave 3.99897 mV; a dense trapezoid sum (2,000,001 points) of the same straight-line waveform gave
3.99949 mV. The expected loss from linear interpolation of a sine, about (w h)^2 / 12 = 1.3e-4,
accounted for the second figure only.

**Cause.** The exact integral over a straight piece of half-length c, v = vm + s u, is
vm 2c sin(wc)/(wc) − 2j s **w** c^3 g(wc) with g(x) = (sin x − x cos x)/x^3. The slope term was
written without the factor w (its units were s^3 instead of s^2), so each piece's slope part was
scaled by 1/w.

**Fix.** The factor w restored in `benches/measure.py`. `tests/test_measure.py`
(`test_ripple_exact_on_straight_pieces`) now compares the function with a dense trapezoid sum on a
coarse five-point waveform to 1e-9 relative, where the slope term dominates; the ripple case reads
3.99949 mV (−0.0011 dB from the closed form, the interpolation loss).
