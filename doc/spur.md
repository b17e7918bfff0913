# Reference spur

The reference spur is estimated from the ripple that the locked PFD, pump and filter leave on
vctrl, and from the oscillator gain measured at the same corner. The spur bench
(`benches/spur.py`) runs at every corner, and the ref_spur row reads its `ref_spur_dbc`, the
larger of the sidebands at fref and fref/2. The fref/2 sideband is there because fb's edges
alternate by a few picoseconds from one cycle to the next (design review L8).

## Circuit

The PFD, pump and filter are the transistor cells, joined as in the IP. The rest of the deck is
what feeds them:

- fb comes from the feedback chain's last stages: cml2cmos driven by a 500 MHz CML square wave
  (emitter-follower level, 40 ps edges through 100 ohm), then the TSPC /2 with its strong output
  on fb, and the two count stages on fb as its load. This is the circuit of the pfdcp bench
  (`benches/pfdcp.py`), reused as is.
- icp_ref is held by a current source set from the bias cell's operating point with the pump
  on it. The bias cell's HBTs stop these transients at 10-20 ps steps (doc/notes/pfdcp-start.md).
- The reference is a 1.2 V pulse at 250 MHz with 60 ps ramps behind 50 ohm, with 300 fF of pad
  and route on the PFD's pin.
- The filter is the lpf cell on vctrl, behind a 0 V source that reads the pump's current. C1
  and C2 start at the lock voltage.
- The PFD's en is held low until half a period after fb's first edge. The first edges that the
  PFD sees are then a pair at the placed skew, and no pump current is left on from the
  operating point (doc/notes/spur-start.md).

There is no oscillator in the deck, so fb does not follow vctrl. The loop is held at its steady
state by placing the reference where the pump's net charge a cycle is zero.

## Runs

Every run is one ngspice process at a time, in the bench's own folder.

| run | circuit | gives |
|---|---|---|
| lock_c* | the vco bench's oscillator deck (`benches/vco.py`, 16 ns, 2.5 ps step), the band that holds 8.0 GHz, at two control voltages 0.1 V apart | the lock voltage and Kvco from the two frequencies |
| pfdcp_* | the pfdcp bench's charge-against-skew search at the lock voltage | offset_ps and gain_ratio, and the slope of the charge there |
| spur_fb | PFD and pump, vctrl held, reference running away from fb | fb's edges and the reference's delay from its source to the pin |
| spur_skew | the same, reference placed so that fb's pair of edges lags it by offset_ps on average, 9 cycles after the PFD's enable | the net charge a cycle over the last 6, and the skew correction (charge over slope) |
| spur_lock | the filter on vctrl, the reference at the corrected skew, 240 ns | vctrl over the last 120 ns (30 reference periods) |

The band search starts at the band and voltage that the vco bench found at each process (code
3 at ss, 6 at tt, 11 at ff) and moves one code at a time while the lock voltage falls outside
0.30-0.90 V. When the first pair of runs is not centred on the lock voltage within 0.02 V, a
second pair is run at the lock voltage ±0.05 V, and that pair gives Kvco.

The skew correction exists because the static offset depends on the reference's edge
(doc/notes/pfd-offset-edge-rate.md). Without it, the first form of the bench read -77.6 dBc at
tt from a sawtooth that the uncancelled charge drew on C2.

## Measure

`measure.reference_spurs` takes the last even number of reference periods, so that the window
holds whole periods of fref/2 as well. It removes a steady drift first, using the slope between
the means over the first and last two periods. Then it takes the amplitudes at fref and fref/2
with `measure.ripple_amplitude`. Each sideband is treated as narrow-band FM at its own offset
fm:

    spur = 20 log10(Kvco * A / (2 fm)),   fm = fref or fref/2

At fref/2 the same amplitude therefore gives a sideband 6 dB higher. The pytest cases in
`tests/test_measure.py` check that the larger sideband is picked whichever tone leads, and
that a record too short for eight periods is rejected.

The bench stops with a non-zero exit when a run fails, or when the reference's frequency is off
by more than 100 ppm. It also stops when the mean skew misses its target by more than 3 ps, when
the correction exceeds 30 ps, or when any figure is not finite.

## Results

These come from `signoff sim signoff/fumarole.toml spur --corner CORNER`, run on branch wt/spur
after main was merged (the pump on iamp_ref, the pfd's equal input buffers and fb from a strong
TSPC output), with the bench in its committed form. Minutes are the wall time of the whole
bench. That is one core's time, because every run is a single ngspice process.

| corner | band | vlock (V) | Kvco (MHz/V) | offset_ps | correction (ps) | ripple at fref (mV) | ripple at fref/2 (mV) | spur_fref_dbc | spur_half_dbc | ref_spur_dbc | charge left (fC/cycle) | minutes |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 6 | 0.4265 | 207.3 | -1.52 | +15.93 | 0.0706 | 0.0348 | -90.7 | -90.8 | -90.7 | +0.022 | 11.2 |
| ss | 3 | 0.7431 | 196.9 | -2.88 | +16.06 | 0.0992 | 0.0401 | -88.2 | -90.0 | -88.2 | -0.039 | 11.0 |
| ff | 11 | 0.5649 | 200.5 | +2.87 | +16.36 | 0.0730 | 0.0315 | -90.7 | -92.0 | -90.7 | +0.442 | 12.5 |

In the CI rehearsal of 25a8658, after the PFD's repair of design review L3 and the count gate,
the spur bench printed ref_spur_dbc -89.0 at tt, -85.0 at ss and -90.1 at ff. Only that figure of
each corner is recorded from that run, not its sidebands, ripple or Kvco. The row's limit is
-42 dBc, so it is met at every corner with more than 40 dB to spare.

With the buffered fb, successive fb edges differ by 0.56 ps at tt (`skew_step_ps`), against
2.49 ps before the repairs, and the fref/2 sideband has dropped to the level of the fref one. The
ripple is periodic well inside the run. Windows of 20 periods ending at 120, 160, 200 and 240 ns
read both sidebands within 0.01 dB of each other at tt, and within 0.05 dB at ss.

doc/plots/spur_tt.png shows vctrl in the tt run, drawn by doc/plots/plot_spur.py from that
run's spur_lock.txt. Each pair of edges leaves a narrow spike of about 1.5 mV,
and vctrl is flat between them.

Earlier runs of the bench, kept for what they showed. Every one of them met the row.

| tree and bench form | tt | ss | ff |
|---|---|---|---|
| before the repairs, PFD enabled from t = 0, no skew correction, 320 ns | -77.6 dBc, from a sawtooth of -4 fC a cycle (doc/notes/pfd-offset-edge-rate.md) | | |
| before the repairs, PFD enabled 0.5 ns before fb's first edge, skew corrected | -80.6 dBc (fref/2; 2.49 ps alternation) | -79.7 dBc (fref/2; start kick, doc/notes/spur-start.md) | -91.4 dBc (fref; the count stages did not divide, doc/notes/fbdiv-count-stages-ff.md) |
| merged, same form | -83.2 dBc, -1.9 fC a cycle left | -74.4 dBc, -6.6 fC a cycle left after a missed first edge | stopped |

## The pfdcp bench

`benches/pfdcp.py` also runs as a command bench of its own (`pfdcp`). It first finds the lock
voltage from the corner's oscillator runs, with the same search as the spur bench
(`vco.lock_point`), rather than holding vctrl at 0.6 V. At that voltage it prints offset_ps
(t_fb - t_ref where the net charge is zero) and gain_ratio (the slope there over the slope at
±300 ps). The project's goals ask for offset_ps within ±5 ps and gain_ratio within 1.0-1.2 at
every corner.

The spur bench runs the same two steps with the same inputs, so its offset_ps and gain_ratio
are the pfdcp bench's figures. The merged rows below come from the spur runs above. The pfdcp
bench's own run (`signoff sim signoff/fumarole.toml pfdcp --corner tt`, 6.7 minutes) was made
before the merge only.

| tree | corner | vlock (V) | offset_ps | gain_ratio | run |
|---|---|---|---|---|---|
| before the repairs | tt | 0.4265 | -33.59 | 1.320 | pfdcp bench, tt |
| before the repairs | ss | 0.7431 | -46.11 | 1.713 | spur bench, ss |
| before the repairs | ff | 0.5649 | -20.34 | 1.362 | spur bench, ff |
| merged | tt | 0.4265 | -1.52 | 1.342 | spur bench, tt |
| merged | ss | 0.7431 | -2.88 | 1.349 | spur bench, ss |
| merged | ff | 0.5649 | +2.87 | 1.268 | spur bench, ff |
| repaired PFD | tt | 0.4265 | -1.99 | 1.137 | pfdcp bench, tt, on 3ac33b4 (branch wt/pfd) |
| repaired PFD | ss | 0.7431 | +0.99 | 1.091 | pfdcp bench, ss, same commit |
| repaired PFD | ff | 0.5649 | +3.17 | 1.133 | pfdcp bench, ff, same commit |
| with the count gate | tt | not recorded | -2.84 | 1.136 | pfdcp bench, CI rehearsal of 25a8658 |
| with the count gate | ss | not recorded | -0.17 | 1.087 | same run |
| with the count gate | ff | not recorded | +2.52 | 1.209 | same run |

The offset goal is met at every corner on every tree since the merge. gain_ratio stood above 1.2
at every corner until the PFD's repair of design review L3. Since the count gate it misses the
goal at ff by 0.009 (doc/notes/pfd-gain.md, design review C14).

## Not covered

- The reference runs at 250 MHz only. 245 and 255 MHz were not run.
- The bias cell is held at its operating point, so ripple carried into the pump through
  icp_ref is not included.
- The sidebands come from vctrl's ripple alone. Supply and substrate coupling into the
  oscillator are outside this bench.
