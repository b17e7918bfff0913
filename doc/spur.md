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
  (emitter-follower level, 40 ps edges through 100 ohm), the TSPC /2 and the two count stages
  on fb as its load. This is the circuit of the pfdcp bench (`benches/pfdcp.py`), reused as is.
- icp_ref is held by a current source set from the bias cell's operating point with the pump
  on it. The bias cell's HBTs stop these transients at 10-20 ps steps (doc/notes/pfdcp-start.md).
- The reference is a 1.2 V pulse at 250 MHz with 60 ps ramps behind 50 ohm, with 300 fF of pad
  and route on the PFD's pin.
- The filter is the lpf cell on vctrl, behind a 0 V source that reads the pump's current. C1
  and C2 start at the lock voltage.
- The PFD's en is held low until 0.5 ns before fb's first edge, and the reference's first edge
  comes with it, so that no pump current is left on from the operating point
  (doc/notes/spur-start.md).

There is no oscillator in the deck, so fb does not follow vctrl. The loop is held at its steady
state by placing the reference where the pump's net charge a cycle is zero.

## Runs

Every run is one ngspice process at a time, in the bench's own folder.

| run | circuit | gives |
|---|---|---|
| lock_c* | the vco bench's oscillator deck (`benches/vco.py`, 16 ns, 2.5 ps step), the band that holds 8.0 GHz, at two control voltages 0.1 V apart | the lock voltage and Kvco from the two frequencies |
| pfdcp_* | the pfdcp bench's charge-against-skew search at the lock voltage | offset_ps and gain_ratio, and the slope of the charge there |
| spur_fb | PFD and pump, vctrl held, reference running away from fb | fb's edges and the reference's delay from its source to the pin |
| spur_skew | the same, reference placed so that fb's pair of edges lags it by offset_ps on average, 9 cycles | the net charge a cycle over the last 6, and the skew correction (charge over slope) |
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

`signoff sim signoff/fumarole.toml spur --corner CORNER` on the tree named in each row. Minutes
are the wall time of the whole bench, which is one core's time because every run is a single
ngspice process.

| corner | band | vlock (V) | Kvco (MHz/V) | offset_ps | correction (ps) | ripple at fref (mV) | ripple at fref/2 (mV) | spur_fref_dbc | spur_half_dbc | ref_spur_dbc | charge left (fC/cycle) | minutes |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 6 | 0.4265 | 207.3 | -33.59 | +13.54 | 0.0754 | 0.1131 | -90.1 | -80.6 | -80.6 | -0.084 | 11.5 |
| ss | 3 | 0.7431 | 196.9 | -46.11 | +16.71 | 0.0997 | 0.1309 | -88.1 | -79.7 | -79.7 | +0.160 | 11.0 |
| ff | 11 | 0.5649 | 200.5 | -20.34 | +12.15 | 0.0667 | 0.000002 | -91.4 | -175.6 | -91.4 | -0.087 | 8.9 |

The row's limit is -42 dBc.

At tt the fref/2 sideband is the larger. Successive fb edges differ by 2.49 ps (`skew_step_ps`).
At the slope of the charge (0.28 fC/ps) that puts about ±0.35 fC a cycle on vctrl, alternating
in sign. Once their net charge is zero, the two pump pulses leave less than that at fref. The ripple
is periodic well inside the run. Windows of 20 periods ending at 120, 160, 200 and 240 ns read
the two sidebands within 0.1 dB of each other (tt).

## The pfdcp bench

`benches/pfdcp.py` also runs as a command bench of its own (`pfdcp`). It first finds the lock
voltage from the corner's oscillator runs, which is the same search as the spur bench's
(`vco.lock_point`). At that voltage it prints offset_ps (t_fb - t_ref where the net charge is
zero) and gain_ratio (the slope there over the slope at ±300 ps). The project's goals ask for
offset_ps within ±5 ps and gain_ratio within 1.0-1.2 at every corner.

| corner | vlock (V) | offset_ps | gain_ratio | Icp at ±300 ps (uA) | minutes |
|---|---|---|---|---|---|
| tt | 0.4265 | -33.59 | 1.320 | 210.9 | 6.7 |

## Not covered

- The reference runs at 250 MHz only. 245 and 255 MHz were not run.
- The bias cell is held at its operating point, so ripple carried into the pump through
  icp_ref is not included.
- The sidebands come from vctrl's ripple alone. Supply and substrate coupling into the
  oscillator are outside this bench.
