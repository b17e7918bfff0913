# Synthetic waveform cases

Every `.txt` file here (and in `loop/`) is written by `make_cases.py` in this folder:

    python3 tests/cases/make_cases.py            # rewrites them here
    python3 tests/cases/make_cases.py OUTDIR     # writes them elsewhere

They are in ngspice `wrdata` format (`set wr_singlescale`, `set wr_vecnames`: a line of names,
then whitespace-separated rows, time first), which has no comment lines; hence this note. The
constants at the top of `make_cases.py` give each case's closed-form answer, and
`tests/test_measure.py` checks first that these files are what the generator writes now.

| file | what | answer the tests check |
|---|---|---|
| sine.txt | 251.3 MHz sine, 16 GS/s | crossings (20 fs), frequency (1 ppm) |
| square.txt | differential pair, duty 47.3 %, 30 ps straight edges | duty_pct 47.3 |
| wobble.txt | ref and fb (1.2 V CMOS), fb = ref + 7.5 ps + 3 ps sin(2 pi k / 8) | phase_pp 6 ps, offset 7.5 ps |
| osc_5ppm.txt | ref 250 MHz, vcop/vcon at 32 x 250 MHz x (1 + 5 ppm) | freq_err_ppm 5 |
| lock.txt | phase error 60 ps, decaying with 50 ns from 10 ns | lock time for a 10 ps bound: 97 ns |
| ripple.txt | vctrl 0.6 V + 4 mV at fref + 2.5 mV at 2 fref, uneven steps (seed 1) | amplitude, spur -54.70 dBc at 230 MHz/V |
| pump.txt | a pump current, one pulse a reference cycle: net charge 300 uA x (skew + 33 ps) within 30 ps of -33 ps, 200 uA beyond, plus a neutral reset pair | cycle_charges to 1e-21 C; charge_zero -33 ps and 300 uA |
| two_edges.txt, fb_missing.txt, flat.txt, nan.txt | cases to reject | MeasureError |
| loop/loop_wave.txt, loop/loop_times.txt | a 100 ns loop run: offset 2 ps, 30 ps settling (10 ns), 1.5 ps wobble, oscillator -3 ppm | benches/loop_post.py with 60 ns and 40 ns windows |
| loop_drift/ | the same run with the oscillator at +40 ppm until 35 ns and -3 ppm after | freq_err_ppm 3 with the 60 ns window, more than 8 over 95 ns |

Edges are straight ramps and each file holds every ramp's corners, so the measures' linear
interpolation is exact there; the loop case's oscillator is a triangle held by its peaks only,
to keep the files small (about 280 kB in all).
