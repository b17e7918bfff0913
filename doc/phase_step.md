# Phase step: the fitted model against the transistors

`benches/phase_step.py` gives the same 100 ps reference step to two loops at one corner and
compares their phase errors at the PFD. One loop is the settle deck (`benches/settle.py`): the
transistor bias cell, PFD, pump and filter from the corner's netlist (the window comparators,
which the step does not use, are left out), with the oscillator and /32 a phase integrator fitted to the corner's oscillator runs. The other is the
fitted ngspice model (`model/loop.sp`, `model/vco.va`, `model/lpf.va`, `model/pfdcp.sp`). The
bench prints the row model_agreement (diff_pct, at most 20%).

    make phase_step CORNER=tt       # signoff sim signoff/fumarole.toml phase_step --corner tt

## The two loops

The model side is the model bench's own fit. The bench fits the 8.0 GHz band, the pump, the filter
and the reset pulse with the model bench's own functions (`fit.middle_fit` in `model/fit.py`, the
part of `fit.fit` that the step uses, with the same values) and steps that band, so the row checks
the parameter set behind the bandwidth, phase margin and relock rows. Since benches share no
results, the fit is made again in the bench's own folder. The transistor side keeps the settle deck's
oscillator: a cubic through three points of the band that holds 8.0 GHz and two 50 mV either
side of its lock voltage (`settle.choose_band` and `settle.fit_oscillator`, with the vco bench's
4.5 ns table runs). The two oscillator fits are made from different runs, so an error in the
model's Kvco or lock voltage shows in the comparison.

| | transistor side | model side |
|---|---|---|
| PFD, pump, filter | the cells, bias cell live, pump at its nominal trim | XSPICE flops and switched currents, the Verilog-A filter |
| oscillator and /32 | ph integrates f(vctrl)/32, f the cubic | xph integrates (f(vctrl) - 8.0 GHz)/32, f the model bench's quadratic of its 8.0 GHz band |
| fb | tanh of sin(2π ph) through `sg13g2_inv_2` and `sg13g2_inv_8` | tanh of the phase, no driver |
| start | C1 and C2 at the cubic's 8.0 GHz point, fb's first edge where the loop rests (below) | C1 and C2 at the fit's 8.0 GHz lock voltage, fb on ref, pump enabled 1 ns before the first edge |
| step | 0.2 µs after the start | 0.2 µs after the start |
| run | trap, 12.5 ps maximum step (half the settle deck's), trtol 20, reltol 2e-3 | trap, 0.5 ps maximum step, reltol 1e-5, written on a 10 ps grid |

The transistor deck starts at its own rest as far as the deck allows. vctrl starts at the lock
voltage, and fb's first edge is put where the settle runs locked, at the PFD's static offset
behind ref's edge less the fb driver's delay (−90 ps at tt, −117 ps at ss, −65 ps at ff, from
doc/settle.md). A miss only lengthens the settling before the step.

The step moves every ref edge from tstep on by 100 ps (ref later, so t_fb − t_ref falls by
100 ps). tstep lies a quarter period before a rising edge, where ref, the moved ref and fb are
all low. In the model, `model/loop.sp` takes the same tstep and dstep; the relock runs set tstep
beyond their end.

## The model's parameters

The model side takes these from the model bench's fit (doc/model.md, Fit), all of it run in the
bench's folder:

| parameter | from the fit |
|---|---|
| band table, Kvco, lock voltage | the 8.0 GHz band's code, its three points and its quadratic |
| pump currents | the DC up and down currents at that lock voltage, times the pump scale |
| pump scale, static offset | the pfdcp runs with fb from the chain (benches/pfdcp.py), at that lock voltage |
| R, C1, C2 | `lpf_ac` |
| reset delay | `reset`, less the model's four gates |
| leakage | none: 2 µs of lock moves nothing that the standby leakage would |

The fit's other runs (the bands at 7.84 and 8.16 GHz, the ends of the band table, the levels and
the hold leakage at 125 °C) are made too, because they are part of the same fit, and the whole
parameter set is written to model.json in the run folder.

## The comparison

Both phase errors are read at ref's rising edges. ref's edges are interpolated crossings of
vdd/2 (transistors) or 0.5 (model). fb's edges on the transistor side are the times at which ph
passes a whole number (`measure.count_edges`), which is fb's edge ahead of its driver; the driver's
delay is constant, so the pre-step mean takes it away. The model's fb edges are interpolated
crossings of 0.5. Each response is the error less the mean over the 100 ns before the first
moved ref edge (`measure.step_response`), read on one grid of 500 points, one a reference
period from that edge. diff_pct is 100 × RMS(model − transistor) / RMS(transistor)
(`measure.rms_difference_pct`).

| figure | meaning |
|---|---|
| diff_pct | the row's figure |
| transistor_rms_ps, model_rms_ps | RMS of each response over the 2 µs |
| transistor_peak_ps, model_peak_ps | largest magnitude of each response (the step itself) |
| transistor_overshoot_ps, model_overshoot_ps | largest excursion of each past zero, against the step's sign |
| transistor_offset_ps, model_offset_ps | pre-step mean of t_fb − t_ref at the PFD's inputs (the static offset) |
| transistor_pre_pp_ps, model_pre_pp_ps | peak-to-peak of the errors in the pre-step window |
| fb_read_diff_ps | RMS difference between the transistor response read from fb at the PFD and from ph |
| band, vlock_v, kvco_mhz_per_v, fit_residual_khz | the oscillator fit, both sides |
| model_vlock_v, model_kvco_mhz_per_v | the model's band table at its own 8.0 GHz point |
| model_code, model_icp_up_ua, model_icp_dn_ua, model_gain_ua | the fit's 8.0 GHz band, the pump's currents and the model's scaled mean current |
| gain_ratio, far_ratio | the slope near zero error over the pump's DC current and over the slope at ±300 ps (doc/pfd.md) |
| transistor_fn_mhz, transistor_zeta, model_fn_mhz, model_zeta | natural frequency and damping of the second-order error response s / (s² + 2ζωn s + ωn²) that fits each response best by least squares (`measure.second_order_fit`) |
| r_kohm, c1_pf, c2_pf, reset_ps | filter and reset pulse |
| icp_ref_ua | the current icp_ref sinks at the transistor deck's start (5–50 µA, or the bench fails) |

The bench exits non-zero when a run fails, when vctrl does not start within 2 mV of the lock
voltage, when the bias has not started, or when a ref edge in either window has no fb edge.

## Results

With the model bench's own fit on the model side (design review C15), the bench at tt on branch
wt/measures at b959cc6 (`signoff sim signoff/fumarole.toml phase_step --corner tt`, 12.5 ps) read
diff_pct 11.03%, against the limit of 20%. ss and ff were not run on this change.

| figure | transistor | model |
|---|---|---|
| band, lock voltage (V), Kvco (MHz/V) | 6, 0.4268, 207.4 (the cubic) | 7, 0.7315, 212.9 (the fit's quadratic) |
| pump | the cells at their nominal trim | 197.0 / 197.1 µA up / down, scaled by 0.980 to 193.0 µA |
| R (kΩ), C1 (pF), C2 (pF), reset pulse (ps) | the cells | 6.401, 62.13, 3.914, 156.1 |
| natural frequency (MHz), damping | 0.793, 0.917 | 0.779, 0.820 |
| RMS, peak, overshoot (ps) | 18.75, 100.26, 16.36 | 20.08, 99.94, 19.17 |
| static offset, pre-step peak-to-peak (ps) | 5.48, 0.55 | 0.14, 0.11 |

fb_read_diff_ps was 0.14. The two sides lock 8.0 GHz in different bands. The model bench's band
search takes the code nearest 8.0 GHz at vset (code 7 at 7.971 GHz against code 6 at 8.049 GHz),
while the settle deck takes the vco bench's band (code 6). The model therefore runs with a 2.6%
higher Kvco and a pump scale of 0.980 at 0.7315 V, where the pfdcp bench reads 1.019 at 0.4265 V.
The fitted natural frequencies agree within 1.8%, and the model is less damped (0.820 against
0.917), which shows as its larger overshoot. The bench before this change stepped a model fitted
from the transistor side's own oscillator and read 8.17% at tt (below).

![tt](plots/phase_step_tt.png)

The bench's transistor deck ran at the settle deck's 25 ps maximum step until the ff miss below,
and runs at 12.5 ps since. Each column names its step and run, all of them
`signoff sim signoff/fumarole.toml phase_step --corner CORNER` on this machine, one corner after
another, with other simulations beside them. The circuits are the same in every run: the cells
changed only in their comments between 7c021bd and its rebase on 36ba738 (0ae0350).

| figure | tt, 25 ps (7c021bd) | ss, 25 ps (0ae0350) | ff, 25 ps (7c021bd) | ff, 12.5 ps (beb928a) |
|---|---|---|---|---|
| band | 6 | 3 | 11 | 11 |
| lock voltage, cubic (V) | 0.4268 | 0.7410 | 0.5644 | 0.5644 |
| Kvco, cubic / model's quadratic (MHz/V) | 207.4 / 207.0 | 196.5 / 196.0 | 201.0 / 200.8 | 201.0 / 200.8 |
| model's Icp up / down (µA) | 199.4 / 199.8 | 173.8 / 174.1 | 229.1 / 229.5 | 229.1 / 229.5 |
| model's pump gain (µA), gain ratio | 259.4, 1.286 | 232.2, 1.308 | 297.0, 1.288 | 297.0, 1.288 |
| R (kΩ), C1 (pF), C2 (pF) | 6.401, 62.13, 3.914 | 7.178, 68.36, 4.306 | 5.712, 55.92, 3.523 | 5.712, 55.92, 3.523 |
| reset pulse (ps) | 138.7 | 190.3 | 104.4 | 104.4 |
| static offset, transistor / model (ps) | 6.79 / 0.27 | 7.50 / 0.28 | 14.80 / 0.25 | 6.57 / 0.25 |
| pre-step peak-to-peak, transistor / model (ps) | 0.20 / 0.04 | 0.34 / 0.06 | 0.44 / 0.07 | 2.37 / 0.07 |
| RMS, transistor / model (ps) | 17.23 / 18.15 | 17.36 / 18.71 | 18.01 / 17.86 | 17.80 / 17.86 |
| peak, transistor / model (ps) | 100.1 / 100.0 | 100.1 / 100.0 | 100.1 / 100.0 | 101.0 / 100.0 |
| overshoot, transistor / model (ps) | 13.33 / 17.16 | 12.05 / 15.81 | 15.46 / 19.05 | 16.96 / 19.05 |
| fb_read_diff_ps | 0.44 | 0.41 | 0.34 | 0.10 |
| **diff_pct** (limit 20) | **13.98** | **16.28** | **21.12** | **5.13** |

With the repaired PFD (design review L3) and the model's pump range parameters, the bench at
12.5 ps gave diff_pct 8.17% at tt, 17.64% at ss and 7.19% at ff (transistor RMS 18.75 / 19.32 /
18.77 ps, model RMS 19.70 / 20.87 / 19.36 ps), `signoff sim` at each corner after 25a8658, the
three corners side by side beside the end of a CI rehearsal.

At 25 ps the row was met at tt and ss and missed at ff. At tt and ss the model's overshoot is
larger than the transistors' and its tail longer: at tt the transistor deck is back within 1 ps
of its pre-step mean about 0.65 µs after the step, the model about 1.2 µs after it. Of the
2.41 ps RMS difference at tt, 1.90 ps comes from 0.25-0.8 µs after the step, 0.95 ps from the
first 0.25 µs (where the model recovers more slowly), 1.13 ps from 0.8-1.7 µs and 0.15 ps from
the rest. One candidate is the pump's gain: the model takes the slope near zero error for every
skew, the transistor pump's slope at ±300 ps is 1/1.29 of it at tt, and the errors over the
step's first part are 30-100 ps. That has not been tried.

![ss](plots/phase_step_ss.png)

At ff and 25 ps the transistor loop did not come back to its pre-step rest. It rested at 14.7 ps
before the step and at 12.1 ps after it, while the model returned to zero. The cause is the deck's
time step: at 25 ps the PFD and pump's charge against skew at ff is a staircase, about five times
as steep as the real one near 12 ps and nearly flat a few picoseconds away, so the rest depends
on how the steps fall (doc/notes/phase-step-ff.md). At 12.5 ps the staircase is gone, the deck
rests at 6.3 ps (pfdcp's own fit gives 6.9 ps), and diff_pct is 5.13%. The start's skew at ff was
set for the 25 ps rest, so the 12.5 ps run is still settling before the step (2.37 ps
peak-to-peak over the pre-step window, mean 6.57 ps against a final 6.32 ps).

![ff](plots/phase_step_ff.png)

Every 25 ps run also moved its rest by 0.5-2 ps about 1.9 µs after the deck's start, where the
deck began to take some 0.5% fewer time points. The ff run at 12.5 ps took the same number of
points to the end and shows no such move.

## Run time

| CPU minutes (one core) | oscillator runs | model's fit runs | model run | transistor deck | whole bench | wall |
|---|---|---|---|---|---|---|
| tt, 25 ps | 1.1 | 3.7 | 2.1 | 20.6 | 27.5 | 29.0 |
| ss, 25 ps | 1.1 | 3.0 | 1.9 | 18.8 | 24.9 | 25.1 |
| ff, 25 ps | 1.2 | 3.5 | 2.2 | 21.0 | 27.9 | 28.8 |
| ff, 12.5 ps | 1.2 | 3.2 | 2.1 | 31.2 | 37.8 | 38.2 |
| tt, 12.5 ps, the model bench's fit (b959cc6) | 1.1 | 12.7 | 2.0 | 30.1 | 45.9 | 46.2 |
| tt, 12.5 ps, the model bench's fit (ce11c53, AMD EPYC 2.45 GHz) | 0.7 | 5.0 | 1.0 | 12.5 | 19.3 | 19.4 |
| tt, 12.5 ps, the 8.0 GHz part of the fit, no window comparators (26dcd0f) | 0.8 | 3.3 | 0.9 | 10.6 | 15.7 | 16.3 |
| ss, the same (26dcd0f's bench, tree of ddffe32) | 0.9 | 3.5 | 1.2 | 11.6 | 17.3 | 17.4 |
| ff, the same (26dcd0f's bench, tree of ddffe32) | 0.7 | 3.8 | 1.2 | 10.9 | 16.7 | 16.8 |

On 26dcd0f the fitted parameters at tt agreed with ce11c53's to every printed digit, and at ss and
ff with the whole fit of model bench runs with the same fit code (diff_pct 16.14% at ss, 9.37% at
ff). Without the
window comparators the transistor response moved by 0.04 ps RMS (0.2 ps at most) and diff_pct
went from 7.45% to 7.64%. The last two rows ran with other simulations on the host, so their CPU
times can differ by some 10% from an idle host's.

The bench is over its 12 minute target. The transistor deck is most of it: at ff its 2.2 µs at
12.5 ps took about 189,000 time points, and a longer step changes the loop's response
(doc/notes/phase-step-cost.md). The first four rows are of the bench before it stepped the model
bench's own fit. That fit (the oscillator's three bands, the pump with fb from the chain, the
filter, the reset and the hold leakage) costs more than the few runs that the model side took
before (12.7 against 3.2-3.7 minutes), and the transistor side's oscillator fit still uses the
vco bench's 4.5 ns runs. signoff's
time-out for the bench is 95 minutes.
