# Settling run: lock at every corner

The whole transistor loop costs about five hours a corner from a phase error, so lock at ss and ff
is shown on a lighter deck. `benches/settle.py` keeps the blocks that decide how the loop settles
as transistors (bias, PFD, pump, filter and window comparators, from the corner's netlist) and
replaces the oscillator and the /32 with a phase integrator fitted to the same corner's oscillator
runs. The bench prints the rows settle_freq and settle_phase.

## The deck

| part | in the deck |
|---|---|
| bias, pfd, cp, lpf, vwin | the cells, from `$SIGNOFF_NETLIST`; bias on, window on, pump trim 001 (nominal Icp), preset low |
| oscillator and /32 | a current f(vctrl)/32 into 1 F with 1 GΩ to ground: node `ph` counts feedback cycles |
| f(vctrl) | a cubic through five runs of the chosen band (below), held to 0.1–1.1 V |
| fb | vdd/2 · (1 + tanh(8 sin 2π·ph)) through `sg13g2_inv_2` and `sg13g2_inv_8` of the kit's standard cells |
| ref | 0 to vdd pulse, 250 MHz, 20 ps edges, through 50 Ω |
| start | C1 and C2 at vset (0.600 V), ph so that fb's first rising edge comes 300 ps after ref's before the driver's delay; pump and PFD enabled at t = 0 from their reset state |
| run | 3 µs, trap, 25 ps maximum step, trtol 20, reltol 2e-3, bypass; operating point with the default solver |

The oscillator is fitted first. The bench runs `benches/vco.py`'s own deck (the real buffer load
and vbn_cml from the bias cell, 16 ns at 2.5 ps) for the band that held 8.0 GHz in the last vco
runs (3 at ss, 6 at tt, 11 at ff) at vctrl 0.25, 0.60 and 0.95 V. It moves to the neighbouring
band when 8.0 GHz lies outside that band, or tries it when the lock voltage is more than 0.2 V
from 0.60 V and keeps the one nearer mid-range. Two more runs 50 mV either side of the lock
voltage complete the five points of the cubic. The frequencies are those of the vco bench's 2.5 ps
step; the integrator itself has no step error worth counting, so the deck locks where that
fit says.

The feedback chain's latency is taken as a fixed phase offset, not measured. A constant delay
between the oscillator and fb only moves where along `ph` fb's edge falls, and the start phase
absorbs that. The difference between a true delay τ and a fixed offset is τ·Δf/f, which is zero in
lock and about 14 ps during the pull-in for the chain's 2.8 ns (top/fbdiv.sp) at a 0.5% start error. A true delay
would also add 2π·f_c·τ ≈ 2° of phase lag at a 2 MHz crossover. Neither changes whether or where
the loop locks. Note that the fb driver adds about 100 ps to the planned 300 ps, so the runs start
near 400 ps.

The reference edge can be moved for the phase_step bench: the first rising edge starts at `tref0`,
and from `tstep` on every edge is moved by `dstep`. `tstep` must fall where both waves are low,
for example a quarter period after a rising edge's period begins.

## Figures

| figure | meaning |
|---|---|
| freq_err_ppm | magnitude of the integrator's mean frequency against 32 · fref between the first and last ref edges of the last 0.5 µs (`measure.phase_freq_err_ppm`); freq_err_signed_ppm keeps the sign |
| phase_pp_ps | peak-to-peak t_fb − t_ref at the PFD's inputs over the last 100 ns |
| phase_offset_ps | mean t_fb − t_ref over the last 100 ns |
| start_error_ps | t_fb − t_ref at the first ref edge; the bench fails below 200 ps |
| lock_time_ns | the last ref edge whose error lies more than 5 ps from phase_offset_ps |
| vctrl_final | vctrl's mean over the last 100 ns |
| band, vlock_fit_v, kvco_mhz_per_v, fit_residual_khz, f_start_ghz | the fit: band, 8.0 GHz point and gain of the cubic, its largest miss at the five points, and f(vset) |
| vctrl_start_v, vset_v, icp_ref_ua | the start: vctrl at the first time point (the bench fails beyond 2 mV from where it was put), the bias cell's vset, and the current that icp_ref sinks (5–50 µA or the bench fails) |
| vwin_inside | 1 when both window outputs are low at the end |
| temp_c, vdd_v, vcc_v | the corner's supplies and temperature |

The bench exits non-zero when a run fails, when the start is not where it was put, or when any
figure cannot be measured, and it prints every figure it did measure first.

## Results

Runs of `signoff sim signoff/fumarole.toml settle --corner CORNER` on this machine, with up to seven
other simulations beside them. The ss run used the pump and PFD before their repair (commit 4e76c68);
the ff and tt runs used the merged tree with the repaired pump and PFD (commit e93f849).

| figure | ss | tt | ff |
|---|---|---|---|
| corner | ss, 125 °C, vdd 1.14 V, vcc 2.375 V, wcs | tt, 27 °C, vdd 1.2 V, vcc 2.5 V, typ | ff, −40 °C, vdd 1.26 V, vcc 2.625 V, bcs |
| tree | before the repair | merged | merged |
| band | 3 | 6 | 11 |
| vlock_fit_v | 0.7412 | 0.4276 | 0.5659 |
| kvco_mhz_per_v | 196.4 | 207.6 | 200.5 |
| f_start_ghz (at vset) | 7.9701 | 8.0377 | 8.0069 |
| start_error_ps | 423.5 | 396.7 | 378.3 |
| lock_time_ns | 1034 | 1222 | 926 |
| freq_err_signed_ppm (limit ±10) | −0.104 | −0.230 | −0.505 |
| phase_pp_ps (limit 10) | 0.080 | 0.259 | 0.242 |
| phase_offset_ps | 6.94 | 7.13 | 12.84 |
| vctrl_final (V) | 0.7412 | 0.4275 | 0.5658 |
| icp_ref_ua at the start | 17.70 | 19.95 | 22.68 |
| vwin_inside | 1 | 1 | 1 |
| wall time, one core (min) | 29 | 25.7 | 24.5 |

Both rows are met at every corner. The loop's own lock voltage agrees with the fit's 8.0 GHz point
to 0.1 mV at every corner, so the integrator and the fit are consistent. Before the merge, tt also ran
on the unrepaired pump (band 6, fit 8.0 GHz at 0.427 V): −0.169 ppm, 0.22 ps, offset 3.4 ps, lock at
1250 ns, read from its waveform after the bench stopped in its own post-processing (a NumPy call
that this NumPy no longer has, since mended).

Two things stand out in the waveforms:

- With the unrepaired pump, vctrl fell for the first 30 ns although fb was late
  (doc/notes/settle-enable-kick.md). With the repaired one it rises from the first edge.
- In lock, the phase moves by 1–2 ps at about 1.9–2.0 µs in every run that was looked at: at ff
  it wanders by 2 ps over some 200 ns and settles back within 0.7 ps, at tt (merged) it steps from
  6.3 to 7.6 ps and settles at 7.1 ps, and tt before the repair showed the same. That every run shows it
  near the same time suggests the deck rather than the pump. At the same time the
  pulses that the pump's edges leave on icp_ref change pattern (22.5–22.8 µA before, 21.8–24.6 µA
  after, ff). The cause is not found. It lies outside the rows' windows but inside the span a
  phase step would use, so the phase_step bench should place its step after it or find it first.

The ff run, drawn by `doc/plots/plot_lock.py` from its run folder with `--bound 5e-12`:

![settling at ff](plots/settle_ff.png)

## Run time

The deck costs about 10 ms a time point on this machine, three Newton iterations a point of 3 ms
each, nearly all of it in the PSP evaluation of the CMOS cells (hand run, tt, 40 ns: 1743 points,
5268 iterations, 18 s). At the 25 ps step that is about 25 minutes for 3 µs, against the plan's
ten; the three runs above took 24.5–29 minutes of one core each, vco runs included, so the
bench's budget is 45 minutes. KLU would save little, because the factorisation takes 7% of the time. bypass saved about
15% with the fb edges unchanged to 0.1 ps.
