# measure: a sine's interpolated crossings are 10 fs off at 64 samples a cycle

**Seen.** `frequency` on `tests/cases/sine.txt` (251.3 MHz, 62.5 ps steps, 80 ns) read −0.17 ppm,
not the < 0.01 ppm first estimated for the test's tolerance.

**Cause.** The estimate was wrong: linear interpolation between samples at phases −a and b
(a + b = h) puts a sine's zero a b (b − a) / 6 rad late, at most about h^3 / 62. With h = 0.099 rad
that is 1.6e-5 rad, 10 fs at 251 MHz; first and last edges differ by up to 20 fs over 76 ns, which
is 0.26 ppm.

**Fix.** The tests state this bound: crossings to 20 fs, frequency to 1 ppm.
For the benches (computed, not run): at 50 steps a cycle of the 8 GHz output (the project's rule
for frequency) h = 0.126 rad gives at most 0.6 fs an edge, so about 0.003 ppm over the loop's
0.5 µs window, against the 10 ppm row. ref and fb are CMOS edges, close to straight over a
2.5 ps step, so their crossings carry far less than this.
