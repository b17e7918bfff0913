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
   vlock = v + (32 fref - f_open) / Kvco.
3. **Loop closed** (`cycles_closed`): C1 and C2 at vlock by `.ic`. The reference moves to its
   place at 13 ns while the PFD and pump are still held. The pump's enable (en_cp) rises 1 ns
   before the first reference edge of the ten cycles, and the run ends 1.5 ns after the tenth
   period.

fb's edge in the closed run is predicted from the open run. fb's edges are the dividers'
release (the reference edge at 6 ns) plus a whole number of oscillator cycles, so only the time
since the release is scaled from f_open to 32 fref.

**The lag.** fb's lag is taken at the PFD's inputs (the nodes ref and fb of the IP), from the
reference's rising crossing of vdd/2 to fb's, for the first pair after the enable. It is a lag
against the reference edge, not against the loop's resting point: the PFD and pump rest with fb
about 33 ps ahead at tt (doc/notes/loop-static-offset.md), and that offset has not been
measured at ss and ff. The bench prints the lag it got (lag_ps) and fails when it is more than
5 ps away from 50 ps.

**The ratio.** The rising zero crossings of the oscillator buffer's differential output (vcop -
vcon) within [first fb edge, eleventh fb edge) are counted. The count is a whole number, so a
divider that drops or adds a cycle shows as a ratio off 32 (319 crossings read 31.9).

**The correction.** The filter's current is the sum of the currents into C1 and C2 (the series
resistor inside each cap_cmim), integrated over the ten reference periods that start at the
enable, each period holding one PFD pair 1 ns after its start. Positive charge raises vctrl,
which speeds the oscillator. Icp_nominal comes from the trim code of the deck (code 4, trim2
high): 200 uA x (0.6 + 0.2 trim0 + 0.2 trim1 + 0.4 trim2) = 200 uA.

**Solver.** Every deck of the bench runs with the sparse solver (`option sparse` after the reset
in the control section, which overrides the `.options klu` of loop.sp). The operating point of
the whole IP must not use KLU (design review L10), and ngspice takes the transient's operating
point with the transient's solver. The bench checks each log for the sparse solver. The cost is
about 25% more than KLU in the transient (doc/notes/loop-runtime.md).

The bench also prints band, vlock_v, kvco_mhz_per_v, f_open_ghz, lag_ps, the first and last
cycle's charge (q_first_fc, q_last_fc), and its CPU time (cpu_closed_min for the closed run,
cpu_min for the whole bench). It prints its figures whether or not the loop holds lock, and
exits non-zero when a run fails, a record ends early or a figure cannot be measured.

## Results

| corner | band | vlock (V) | Kvco (MHz/V) | f_open (GHz) | lag (ps) | ratio | correction | CPU (min) | run |
|---|---|---|---|---|---|---|---|---|---|
| tt, 5 ps step | 6 | 0.5729 | 226.1 | 8.0008 | 52.8 | 32 | -0.30 | 16.8 | `signoff sim signoff/fumarole.toml cycles --corner tt` at commit 56ed2e0 |

The correction row is not met at tt: the pump's enable kick (design review L2) drains vctrl for
the first seven cycles although fb is late (doc/notes/cycles-enable-kick.md). The ratio is
exactly 32 in every run so far.

## Running it

`make bench BLOCK=cycles CORNER=ss` writes to `build/signoff/cycles-ss`, so runs at two corners
from one tree do not share a folder. A run costs one core for about 17 minutes at tt.
