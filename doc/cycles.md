# Ten reference cycles on the whole transistor loop

The cycles bench (`benches/cycles.py`, a command bench of `signoff/fumarole.toml`) runs the whole
transistor loop of `benches/loop.sp` (every cell of `top/fumarole.sp`, divide-by-3 output, the
ADC's 150 fF loads) for ten reference cycles at the corner it is run at. The loop starts in lock:
C1 and C2 at the lock voltage, the dividers released in step with the reference, and the
reference placed so that fb is 50 ps late. Two rows read it:

| row | figure | limit | what |
|---|---|---|---|
| cycles_ratio | ratio | exactly 32 | oscillator cycles between the first and the eleventh fb edge after the pump's enable, over ten |
| cycles_correction | correction | at least 0.5 | the filter's net charge over the ten reference periods from the enable, over Icp_nominal x 50 ps x 10 |

## Runs

Every deck runs at a first step of 2 ps and a maximum of 4 ps, with `trtol=20 reltol=2e-3`,
trapezoidal integration and one thread. The same step in every deck matters because the
trapezoidal rule slows a simulated oscillator by (w h)^2/12: the lock voltage found by the short
runs then holds the closed run's own shift.

1. **Oscillator alone** (benches/vco.py's deck: the oscillator, its coil, the dividers' input
   pairs as load, vbn_cml from the bias cell's operating point), 10 ns a run, frequency over the
   last 7 ns. The search starts at code 6 at 0.60 V and steps the code until two neighbouring
   codes lie on either side of 8.0 GHz. Both are run at 0.25 and 0.95 V as well, and the code
   whose 8.0 GHz lies nearest 0.60 V is taken (vco.py's rule). Two runs at that voltage
   +-0.05 V give Kvco and refine the voltage.
2. **Loop open** (`cycles_open`), 28 ns with the pump held: the frequency over 96 oscillator
   cycles from 14 ns and fb's first rising edge after 15 ns. The lock voltage is
   vlock = v + (32 fref - f_open) / Kvco. The amplitude loop's output (xip.xvco.oo) starts at its
   rest in the whole IP, where the detector's mean error (v(xip.xvco.vpd) - v(xip.xvco.er)) over
   8-16 ns is within 1 mV. The rest that the oscillator runs find is only the first guess, because
   the buffer's real loads and the bias cell's own vbn move it. Two short runs of the same deck
   (16.5 ns, `cycles_rest1` and `cycles_rest2`) give a secant, and the open run starts where it
   points; it is run again from the next secant point if its own error is still above 1 mV.
3. **Loop closed** (`cycles_closed`): C1 and C2 at vlock and oo at the open run's rest by `.ic`. The reference moves to its
   place at 13 ns while the PFD and pump are still held. The pump's enable (en_cp) rises 1 ns
   before the first reference edge of the ten cycles, and the run ends 1.5 ns after the tenth
   period.

fb's edge in the closed run is predicted from the open run. fb's edges are the dividers'
release (the reference edge at 6 ns) plus a whole number of oscillator cycles, so only the time
since the release is scaled from f_open to 32 fref.

**The lag.** fb's lag is taken at the PFD's inputs (the nodes ref and fb of the IP), from the
reference's rising crossing of vdd/2 to fb's, for the first pair after the enable. It is a lag
against the reference edge, not against the loop's resting point: the PFD and pump rest with fb
1.3 ps ahead at tt since the repair of fb's edge (doc/notes/pfd-static-offset.md), and that
offset has not been measured at ss and ff. The bench prints the lag it got (lag_ps) and fails when it is more than
5 ps away from 50 ps.

**The ratio.** The rising zero crossings of the oscillator buffer's differential output (vcop -
vcon) within [first fb edge, eleventh fb edge) are counted. The count is a whole number, so a
divider that drops or adds a cycle shows as a ratio off 32 (319 crossings read 31.9).

**The correction.** The filter's current is the sum of the currents into C1 and C2 (the series
resistor inside each cap_cmim), integrated over the ten reference periods that start at the
enable, each period holding one PFD pair 1 ns after its start. Positive charge raises vctrl,
which speeds the oscillator. Icp_nominal comes from the trim code of the deck (code 4, trim2
high): 200 uA x (0.6 + 0.2 trim0 + 0.2 trim1 + 0.4 trim2) = 200 uA.

**Solver.** Every deck of the bench takes KLU (`option klu` after the reset in the control
section) with abstol 1e-10 and vntol 1e-5, and a deck whose start fails under KLU runs again with
the default solver (benches/simulate.py). On the whole IP KLU takes twice the Newton iterations
of the default solver at the loop bench's 2.5 ps first step and 5 ps maximum. At this bench's 2
and 4 ps both solvers take the same points and iterations and give the same edges, and KLU costs
0.74 of the default solver on the closed deck at tt and 0.80 on the short open deck at ff (note
"loop: the solver of the whole-loop decks", part "The cycles and vco benches keep KLU").

The bench also prints band, vlock_v, kvco_mhz_per_v, f_open_ghz, lag_ps, oo's rest in the IP and
in the oscillator runs (oo_rest_v, oo_rest_vco_v), the open run's detector error
(amp_error_open_mv) and the runs the rest took (rest_runs), the first and last
cycle's charge (q_first_fc, q_last_fc), and its CPU time (cpu_closed_min for the closed run,
cpu_min for the whole bench). It prints its figures whether or not the loop holds lock, and
exits non-zero when a run fails, a record ends early or a figure cannot be measured.

## Results

Runs of `signoff sim signoff/fumarole.toml cycles --corner CORNER --out build/signoff/cycles-CORNER`
at commit ea9617f (the bench at a 4 ps step, with the repaired pump and PFD input path):

| corner | band | vlock (V) | Kvco (MHz/V) | f_open (GHz) | lag (ps) | ratio | correction | CPU (min) |
|---|---|---|---|---|---|---|---|---|
| tt | 6 | 0.5022 | 215.4 | 8.0008 | 50.8 | 32 | 1.144 | 17.9 |
| ss | 2 | 0.4220 | 224.0 | 8.0005 | 50.1 | 32 | 1.266 | 17.4 |
| ff | 11 | 0.6425 | 218.7 | 8.0008 | 50.8 | 32 | 1.084 | 22.8 |

After the merge of the bias cell's self-heating change (commit 2852b5f) tt was run again: band
6, vlock 0.5022 V, lag 50.3 ps, ratio 32, correction 1.148, 18.8 minutes. ss and ff were not
run again on that tree.

With the amplitude loop started at its own rest in the IP (design review D15, commit f453ac8,
`signoff sim signoff/fumarole.toml cycles --corner tt --out build/signoff/cycles_tt`, beside the
loop bench's closed run) tt gave:

| band | oo rest, IP (V) | oo rest, oscillator runs (V) | detector error (mV) | vlock (V) | f_open (GHz) | lag (ps) | ratio | correction | CPU (min) |
|---|---|---|---|---|---|---|---|---|---|
| 6 | 1.0839 | 1.0653 | 0.044 | 0.6496 | 8.0011 | 50.06 | 32 | 1.086 | 9.1 (3.7 closed) |

At the oscillator runs' rest the detector read +10.3 mV in the IP, and 40 mV higher −11.8 mV, so
the IP's rest lies 18.6 mV above it. The rest took three runs (two of 16.5 ns and the open run).
ss and ff were not run on this tree. The first and last charges were 9.01 and 11.04 fC.

At tt the filter takes 10.7 to 12.1 fC in each of the ten periods, and the lag shrinks from
50.8 ps at the first pair to 39.8 ps at the eleventh: the loop pulls fb back from the start. At
ss (125 C, vdd 1.14 V) the periods take 10.8 to 14.0 fC and the lag goes from 50.1 to 39.8 ps.
At ff (-40 C, vdd 1.26 V) they take 9.7 to 11.9 fC and the lag goes from 50.8 to 39.8 ps.
Every corner started: the operating point with the sparse solver, and the dividers' release at
6 ns with a 2 ps first step. The band search chose code 2 at ss, whose 8.0 GHz lies at 0.42 V,
over code 3, whose 8.0 GHz lies above 0.85 V.

At ade492d, with the drawn divide-by-3's extraction in every deck (`/usr/bin/time -v signoff sim
signoff/fumarole.toml cycles --corner CORNER`, one core, beside other runs on the host):

| corner | band | oo rest, IP (V) | vlock (V) | Kvco (MHz/V) | f_open (GHz) | lag (ps) | ratio | correction | CPU (min) | wall (min) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 6 | 1.0824 | 0.6078 | 216.7 | 8.0016 | 50.46 | 32 | 1.113 | 12.9 (5.7 closed) | 13.0 |
| ff | 11 | 1.0593 | 0.5957 | 210.8 | 8.0010 | 50.36 | 32 | 1.142 | 13.5 (5.6 closed) | 13.6 |

ss was not run on this tree.

Earlier runs, before the pump's repair (the enable kick of design review L2,
doc/notes/cycles-enable-kick.md):

| corner | step | band | vlock (V) | lag (ps) | ratio | correction | CPU (min) | run |
|---|---|---|---|---|---|---|---|---|
| tt | 5 ps | 6 | 0.5729 | 52.8 | 32 | -0.30 | 16.8 | the bench of commit 56ed2e0 |
| ff | 4 ps | 11 | 0.6425 | 52.6 | 32 | -0.60 | 23.7 | the bench of commit df62362 |

The ss run of that tree was stopped at its start, when the repaired pump arrived.

## Running it

`make bench BLOCK=cycles CORNER=ss` writes to `build/signoff/cycles_ss`, so runs at two corners
from one tree do not share a folder. A run took one core for about 13 to 14 minutes at ade492d
(table above), over 40% of it in the closed run. The bench's time-out in signoff/fumarole.toml is 70
minutes.
