# The fitted loop model

The model is the loop at one corner, reduced to what sets its dynamics: the oscillator's frequency
against vctrl in the band that holds the target, the filter, and the PFD and pump's charge against
the skew of fb behind ref. Every parameter is measured at the corner by short transistor runs
(`model/fit.py`), and the model then gives the bandwidth and phase margin at 7.84, 8.0 and
8.16 GHz, the relock after standby (`model/relock.py`), and the cold start at the IP's level
with the logic of rtl/ co-simulated (`model/coldstart.py`). The `model` bench runs all three:

    make model CORNER=tt            # signoff sim signoff/fumarole.toml model --corner tt

## Parts

**Oscillator and /32** (`model/vco.va`). The state is the excess phase of fb against
fnom = 32 fref, in fb cycles:

    d xph / dt = (f(vctrl) - fnom) / 32
    fb = 0.5 + 0.5 tanh(4 sin(2 pi (fnom / 32 t + xph + phase0)))

f(vctrl) is the quadratic through the band's three measured points. At the IP's level the band
code comes from the logic (b3..b0), and the code moves the whole curve as the bank's capacitance
does: 1/f² shifts by the code's 1/f² at vset less the fitted band's. fb is held low while the
dividers are in reset (input run). We integrate the excess
phase and not the whole phase, because a state that grows to a thousand cycles over a run is lost
in the step control's relative tolerance. The module uses no cross, timer, transition, idtmod or
absdelay. fb is a smooth 0-1 waveform, so its crossing of 0.5 is read by linear interpolation.

**Filter** (`model/lpf.va`). R in series with C1, C2 across both, and a constant leakage current
into vctrl. The internal node is a port, so that `.ic` can start C1 at the held voltage.

**PFD and pump** (`model/pfdcp.sp`). Two XSPICE D flip-flops clocked by ref and fb through
adc_bridge at 0.5, an AND, a reset delay and an OR with the inverted enable; dac_bridge drives two
switched currents into vctrl. Every gate, bridge and flop takes tgate = 5 ps, so the reset pulse
is treset + 4 tgate, and treset is set so that it equals the transistor PFD's pulse width (the
relock run measures its own pulse and stops if it differs by more than 2 ps).

The pump's currents are the measured up and down currents at the lock voltage, scaled by the pump
scale: the charge-against-skew slope over ±20 ps about the zero, over the pump's DC current, both
measured by `benches/pfdcp.py` at the 8.0 GHz lock voltage (its gain_ratio, doc/pfd.md). The
pfdcp decks sink the bias currents ideally and the fit's DC sweep runs the bias cell live. At tt
both read the same current at the lock voltage (197.09 and 197.06 µA).
Outside the fitted range (0.25-0.95 V) each current falls linearly to zero over 0.25 V, so the
down current stops at 0 V and the up current at 1.2 V. That taper is an estimate, and it matters
only in the cold start, whose first pulses after the close drive vctrl to the rails. The scale
depends on the lock voltage. The pfdcp bench reads 1.019 at tt, 1.087 at ss and 1.075 at ff at the
lock voltages of the vco bench's 8.0 GHz bands (doc/pfd.md), and the model bench's own fit at tt
reads 0.980 at its 8.0 GHz lock voltage of 0.7315 V (code 7, where the vco bench's band is code 6 at
0.4265 V). Before the PFD's repair the ratio was 1.454 at tt, and the loop was about 45% hotter
than Icp alone would make it (the model bench's figures recorded in 18c4576).

**IP level** (`model/ip.sp`, `model/logic_cosim.sv`). The logic of rtl/ runs in Icarus through
d_cosim, wrapped with one input vector (rst_n clk_q fb fbh fbq lo hi) and one output vector (band
code, enables, preset, divrst, fbgate and the status bits); the shift chain stays at its reset word.
Around it, as XSPICE gates with 5 ps delays: ref/4 for clk_q, the retime flip-flop that releases the
dividers on a ref edge, and the fb/4 divider behind fbgate whose two bits the count reads. The pump
runs with en_cp and without preset, as the transistor pump's run gate does. Preset pulls vctrl to
the bias cell's vset through 1 mS, an estimate, far stronger than the transistor pump's preset, so
the cold-start times assume a preset that the transistors do not have (the pump's follower has no
fitted strength). The window comparators compare vctrl with the bias cell's vlo and vhi, without
hysteresis or offset.

## Fit

`model/fit.py` runs these decks in the bench's folder, each through the corner's header and
netlist, up to three at once (Run cost, below):

| run | circuit | gives |
|---|---|---|
| vco_cNN_vXXXX | benches/vco.py's deck (dividers' load, vbn_cml from the bias cell), 8 ns, measured over 3-8 ns | band codes nearest 7.84, 8.0 and 8.16 GHz at vset 0.6 V, each at 0.6 V and at its estimated lock voltage ± 0.05 V |
| icp_dc | bias cell and pump, up or down on, vctrl swept 0.25-0.95 V | Icp up and down against vctrl |
| leak | bias cell (on and off), pump and window comparators in hold, filter, 125 °C | the largest leakage into vctrl over 0.25-0.95 V |
| lpf_ac | the filter cell, .ac at 0.4 and 100 MHz | R, C1, C2 |
| reset_bias, reset | PFD on the pump, ref and fb together, the bias currents from the bias cell's operating point | the reset pulse's width |
| pfdcp_* | benches/pfdcp.py at the 8.0 GHz lock voltage | the pump's DC current, the slope over ±20 ps about the zero, the static offset |
| vco_c00, vco_c15 | the vco runs for codes 0 and 15 at vset | the ends of the cold start's band table |
| levels | the bias cell, on, operating point | vset, vlo and vhi |
| divider_bias, wake_8g_00 | benches/wake.py's deck: the chain released through retime, 8.0 GHz at phase 0 | fb's first edge: skew from the nearest ref edge, latency from the release edge |

Trapezoidal integration turns the tank by 2 atan(w h / 2) a step instead of w h, so the simulated
oscillator runs slow by about (w h)^2 / 12, 0.13% at the vco runs' 2.5 ps step
(doc/notes/loop-runtime.md). Each frequency is corrected for the steps the run actually took
(`measure.trap_corrected`). The band chosen for each frequency is the one whose frequency at vset
is nearest, as the band search chooses it. The cold start needs every code at vset: the codes
that the fit ran at vset, with 0 and 15 added, are taken as measured, and 1/f² is interpolated
straight between them (a binary bank adds capacitance linearly in the code).

## Run cost

Each run is one single-threaded ngspice process under its own name, and at most three run at
once (`simulate.WORKERS`), whichever threads start them. Everything after the oscillator's search
needs the 8.0 GHz band's lock voltage, and the model needs every fitted value, so the runs go in
three stages of chains:

| stage | chain | runs |
|---|---|---|
| 1 | 8.0 GHz band | bias_27C and rest_27 (the amplitude loop's rest), the band's search, its two points |
| 1 | no band | levels, leak, icp_dc, lpf_ac |
| 1 | chain's restart | divider_bias, wake_8g_00 |
| 2 | pump | pfdcp_bias, pfdcp_dc, pfdcp_fb, pfdcp_skew and pfdcp_fine at the 8.0 GHz lock voltage |
| 2 | reset pulse | reset_bias, reset |
| 2 | other bands | the 7.84 and 8.16 GHz bands, then codes 0 and 15 at vset |
| 3 | relock | relock_own, relock_worst |
| 3 | cold start | coldstart_245, coldstart_250, coldstart_255 |

A chain's runs go one after another, except the 8.0 GHz band's two points, which go at once, and
stage 3, where the two relock runs (the longest) take the first slots and the cold starts follow
one by one as slots free. The pump's chain (pfdcp_skew and pfdcp_fine alone take about 2.4
minutes at tt) and a relock run (about 1.7 minutes) set the wall time. The 7.84 and 8.16 GHz
bands share one chain, so that no oscillator point runs twice at once, and they end well before
the pump's chain. The reset pulse's bias point is the pfdcp chain's circuit without its
gmin option, so it stays a run of its own. At tt and ss both printed the same currents.

The bench's cost by `/usr/bin/time -v signoff sim signoff/fumarole.toml model --corner C --out
build/signoff/FOLDER`, a folder a run, on a machine shared with other benches' runs (load
average 4 to 7 on 8 cores). The runs before the change ran from a scratch copy of e0766b3 at ss
and ff. The decks are the same in every run of a corner, so the CPU time moves only with the
machine's load.

| corner | commit | runs | wall (min) | CPU, user and system (min) |
|---|---|---|---|---|
| tt | e0766b3 | one after another | 12.18 | 12.22 |
| tt | 277b7f6 | up to three at once | 5.48 | 11.12 |
| tt | f7848ec | up to three at once, relocks first | 6.89 | 13.68 |
| ss | e0766b3 | one after another | 12.13 | 12.01 |
| ss | 36ded78 | up to three at once | 5.58 | 11.02 |
| ff | e0766b3 | one after another | 12.48 | 12.53 |
| ff | 79515cd | up to three at once | 7.10 | 13.54 |
| ff | f7848ec | up to three at once, relocks first | 6.19 | 12.68 |

At each corner every figure that the runs printed, and every value of their model.json, were
identical to the last digit. At ss the bench exits 1, since relock_lock misses its row there
(1.826 µs in every run). The second tt run found the machine busier: its pfdcp_fine took 93 s
where the first took 64 s, and its relock runs 111 s against 100 s. In stage 3 the three cold
starts (36 to 50 s each) follow one another in the third slot, which is the shortest order while
two of them take less than a relock run. At ff on 79515cd the cold starts had taken the three
slots before the relock runs, and stage 3 took 136 s. With the relock runs first (f7848ec) it
took 123 s.

The phase_step bench fits the 8.0 GHz band, pump, filter and reset pulse through the same code
(`fit.middle_fit`), one run after another as before. On 36ded78 at tt (`signoff sim
signoff/fumarole.toml phase_step --corner tt`, 18.9 minutes of wall on one core) it exited 0 with
diff_pct 10.157%, and its fitted code, lock voltage, gain_ratio, far_ratio, R, C1, C2 and reset
pulse equal the model bench's at tt.

## Figures

**Bandwidth and phase margin** come from the closed form of `model/loop_design.py` with the fitted
R, C1 and C2, Kvco from the band's quadratic at its lock voltage, and the PFD and pump's gain from
the measured slope scaled by the pump's mean current at that band's lock voltage.

**Droop**: droop_mv = leakage × 1 ms / (C1 + C2), with the largest leakage of the leak run.

**Relock** (`model/loop.sp`). Standby leaves C1 and C2 at the lock voltage plus the droop. The
dividers are released 0.5 µs after wake (the wake target: bias and amplitude take 0.3 µs, then
retime waits for a reference edge), and the pump is enabled 1 ns before the first pairing, with
the PFD from its reset state. Where fb's first edge lands comes from the chain itself: the fit
runs the wake bench's deck once (`benches/wake.py`, 8.0 GHz, the input at phase 0 when rst
falls) and takes the skew of fb's first edge from the nearest reference edge (wake_skew_ps) and
the latency from the release edge (wake_latency_ns). The relock runs from two skews: that one,
and that one plus one oscillator period further from zero, which bounds every other phase of
the oscillator at the release. Each runs 3.0 µs from release with a 0.5 ps maximum step.

relock_err_ps is the largest |t_fb - t_ref| over the ref edges 3.0-3.5 µs after wake, from
interpolated crossings of ref and fb at 0.5. Each run also checks that vctrl ends within 2 mV of
the lock voltage and that every ref edge in the window has its fb edge. The run is saved only
over that window, so three nodes follow the figures over the whole run: the highest and the
lowest vctrl (a source that charges 1 pF only while vctrl is beyond it), and the last time at
which the phase error, read from the oscillator's excess phase as in the cold start, was above
10 ps. relock_lock_us is that time after wake, relock_vctrl_max_v and relock_vctrl_min_v the
extremes, and relock_window_mv the least distance of vctrl inside the bias cell's vlo and vhi at
the corner, each the worst of the two runs. The project's bounds are 1.5 µs and 0 mV.

The PFD's static offset (offset_ps, printed) is not put into the model: relock_err_ps is the
error of the relock itself, and the offset is judged by the transistor loop's lock_phase row.

**Cold start** (`model/coldstart.py`, `model/ip.sp`). vctrl, C1 and the excess phase start at
zero, and rst_n is released 50 ns into the run. From there the logic runs its own sequence: the
bias wait, the dividers' release with preset, the band search on the count of fb, the close, the
vwin check and the four fine windows to lock. The run stops 0.5 µs after lock rises (or fails at
60 µs without lock), once each at fref 245, 250 and 255 MHz, with the band curve fitted nearest
32 fref. The phase error at each ref edge is read from the oscillator's excess phase, sampled
every 0.5 ns: fb rises where its whole phase is an integer, so the excess phase at a ref edge,
wrapped to half a cycle, is the error. This avoids writing the waveforms of a 32 µs run at a
picosecond step. coldstart_us is the time from rst_n's release to the last ref edge with |error|
above 10 ps, the largest of the three. A run fails when lock does not rise, or does not hold to
the run's end.

Steps are below 2 ps from 14 ps before each ref crossing to 18 ps after it and at most 50 ps
elsewhere (doc/notes/model-cosim-run-time.md), so the bridges read fb's crossing within 2 ps
wherever the error is near the 10 ps bound.

## Parameters and results

The figures below come from the model bench in the CI rehearsal of 25a8658 (the repaired PFD of
design review L3; `.ci/run` on a clean clone). The cold start's own figures on 00c9eef, before
that repair, follow the results. On 00c9eef, each run of
`signoff sim signoff/fumarole.toml model --corner C --out build/signoff/model_C` took 20-21 minutes of one core (user and system time), of which the cold start's
three runs took about 5.5 minutes (tt: 20.2 minutes against 14.6 for the same bench without
the cold start, build/signoff/model_tt_base).

Oscillator, per band (7.84 / 8.0 / 8.16 GHz):

| corner | band codes | lock voltage (V) | Kvco (MHz/V) |
|---|---|---|---|
| tt | 9 / 7 / 5 | 0.678 / 0.731 / 0.734 | 209.2 / 212.9 / 224.8 |
| ss | 5 / 3 / 1 | 0.713 / 0.690 / 0.613 | 195.4 / 209.0 / 237.9 |
| ff | 14 / 11 / 9 | 0.702 / 0.512 / 0.602 | 210.9 / 191.9 / 218.7 |

PFD, pump and filter (the pump at the 8.0 GHz lock voltage):

| corner | Icp up / down (µA) | gain ratio | pump gain (µA) | reset pulse (ps) | static offset (ps) | R (kΩ) | C1 (pF) | C2 (pF) | leakage at 125 °C (nA) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 197.0 / 197.1 | 1.087 | 202.9 | 156.1 | +2.13 | 6.401 | 62.13 | 3.914 | 0.630 |
| ss | 174.6 / 174.8 | 1.108 | 185.3 | 215.7 | -0.62 | 7.178 | 68.35 | 4.306 | 0.519 |
| ff | 229.5 / 230.0 | 1.193 | 266.4 | 115.6 | +2.20 | 5.712 | 55.92 | 3.523 | 0.907 |

Results (limits: bandwidth 1.5-3 MHz, phase margin ≥ 50°, relock ≤ 10 ps):

| corner | bw_mhz (7.84 / 8.0 / 8.16 GHz) | pm_deg | droop_mv | relock_err_ps (fb −50 / +50 ps) |
|---|---|---|---|---|
| tt | 1.961 / 1.987 / 2.093 | 62.0 / 62.1 / 62.3 | 9.54 | 0.252 (largest) |
| ss | 1.854 / 1.983 / 2.264 | 62.6 / 62.6 / 62.5 | 7.14 | 0.253 (largest) |
| ff | 2.295 / 2.123 / 2.389 | 61.7 / 61.1 / 61.9 | 15.26 | 0.255 (largest) |

With the pump scale of design review C14 (the slope over ±20 ps about the zero, over the pump's
DC current), the model bench at tt on branch wt/measures at a32b817 (`signoff sim
signoff/fumarole.toml model --corner tt`, 24.5 minutes of wall time beside one other run) read:

| figure | 7.84 GHz | 8.0 GHz | 8.16 GHz |
|---|---|---|---|
| pump gain (µA) | 193.8 | 193.0 | 193.0 |
| bw_mhz | 1.872 | 1.896 | 1.996 |
| pm_deg | 61.78 | 61.85 | 62.12 |

with gain_ratio 0.980, far_ratio 1.040, offset_ps +0.80, relock_err_ps 0.252, droop 9.54 mV and
coldstart_us 15.41 (15.41 / 15.24 / 15.03 µs at 245 / 250 / 255 MHz). The bandwidth fell by
2.8-4.6% against the CI rehearsal's 1.961 / 1.987 / 2.093 MHz, which is the 4% that the fit's
window had added. ss and ff were not run on this change.

The Icp columns are the fit's on 00c9eef (the pump's cells did not change). The gain ratio
column is that run's slope over the slope at ±300 ps, fitted to the cycles within 22 ps of the
zero, the measure before design review C14. Before the PFD's repair the gain ratio was 1.25-1.45 and the bandwidth 2.28-2.9986 MHz, 1.4 kHz inside its limit at ss, 8.16 GHz (model bench in the CI run of d647dd4). With the repair it sits at 1.85-2.39 MHz, around the 2.1 MHz target. The phase margin stays above 61° everywhere. The droop at ff (15.3 mV, 0.91 nA at
125 °C with the ff models) is just over the 15 mV that the held-voltage budget allows, and still
relocks. The relock error is the model's own residue after 2.5 µs of closed loop: the loop has
settled from both 50 ps starts and the droop well before the window.

The relock column above is the earlier case with fb's first edge 50 ps either side of ref. From
the chain's own restart the model bench gives the figures below (`signoff sim
signoff/fumarole.toml model --corner C` on branch wt/relock at fed56c4). The second skew is
the first plus one oscillator period further from zero. vlo and vhi are the bias cell's at the
corner (the fit's levels run).

| corner | fb's first edge (ps) | relock_err_ps | within 10 ps after wake (µs) | vctrl (V) | vlo / vhi (V) | relock_window_mv |
|---|---|---|---|---|---|---|
| tt | +42.6 / +167.6 | 0.252 / 0.252 | 1.209 / 1.412 | 0.7268-0.7839 | 0.2886 / 0.9057 | 121.8 |
| ss | +445.5 / +570.5 | 0.264 / 0.269 | 1.762 / 1.839 | 0.6806-0.8457 | 0.2869 / 0.9003 | 54.5 |
| ff | −270.7 / −395.7 | 0.255 / 0.253 | 1.319 / 1.397 | 0.3910-0.5273 | 0.2925 / 0.9181 | 98.5 |

The time to 10 ps grows with the first edge's skew, from 1.21 µs at +43 ps (tt) to 1.84 µs at
+571 ps (ss), and misses the project's 1.5 µs at ss. It meets it at tt and ff. The error at 3 µs is the model's residue
at every start, so relock_err_ps does not tell the starts apart, and relock_lock_us does. vctrl
stays inside vwin's window in every run, at least 54.5 mV from vhi (ss) and 98.5 mV from vlo (ff).
Each corner's bench took 20.6 (tt), 23.2 (ss) and 23.2 (ff) minutes of one core, user and
system time, two of them at once. The chain's run adds about 1.3 minutes at tt, and the two
relock runs took about 3.5 minutes each (tt, beside the ss bench).

On the scaled feedback chain (stages 2 to 4 at a half, a quarter and an eighth of a unit, the
count 12 on; branch wt/chain at b892053, the same bench at each corner, about 10 to 12 minutes of
one core each, two at once) the fitted skews and the relock move as below.

| corner | fb's first edge (ps) | within 10 ps after wake (µs) | vctrl (V) | relock_window_mv |
|---|---|---|---|---|
| tt | +55.6 / +180.6 | 1.265 / 1.447 | 0.7266-0.7855 | 120.2 |
| ss | +507.8 / +632.8 | 1.810 / 1.878 | 0.6798-0.8595 | 40.7 |
| ff | −290.5 / −415.5 | 1.375 / 1.439 | 0.3930-0.5273 | 100.4 |

The row is still met at tt and ff and missed at ss, where the later first edge adds 39 ns to
the time to 10 ps and takes 14 mV from the window's margin.

Cold start (stretch limit 15 µs; times from rst_n's release). The close and lock times are the
bench's on 00c9eef. The last column comes from `python3 model/coldstart.py build/coldstart_C` on
7ee7203, with the bench's model.json of that corner copied into the folder (tt only, 6.3 minutes
of one core on a loaded machine). The search chose the band that the fit finds nearest at vset in
all nine runs.

| corner | fref (MHz) | codes tried, last one kept | loop closed (µs) | lock (µs) | coldstart (µs), bench on 00c9eef | coldstart (µs), with the taper |
|---|---|---|---|---|---|---|
| tt | 245 | 8 12 10 9 8 9 | 14.04 | 32.33 | 15.44 | 15.44 |
| tt | 250 | 8 4 6 7 6 7 | 13.76 | 31.68 | 15.46 | 15.41 |
| tt | 255 | 8 4 6 5 4 5 | 13.51 | 31.07 | 15.17 | 15.13 |
| ss | 245 | 8 4 6 5 4 5 | 14.04 | 32.33 | 15.82 | not run |
| ss | 250 | 8 4 2 3 2 3 | 13.76 | 31.68 | 15.66 | not run |
| ss | 255 | 8 4 2 1 0 1 | 13.51 | 31.07 | 14.28 | not run |
| ff | 245 | 8 12 14 13 14 | 11.54 | 29.83 | 12.66 | not run |
| ff | 250 | 8 12 10 11 12 11 | 11.31 | 29.23 | 12.54 | not run |
| ff | 255 | 8 12 10 9 8 9 | 13.51 | 31.07 | 14.67 | not run |

In the CI rehearsal of 25a8658, with the taper and the repaired PFD, the model bench printed
coldstart_us 15.44 at tt, 15.83 at ss and 14.67 at ff, the largest of the three frequencies at
each corner. Only those three figures of that run are recorded, not the figures for each
frequency or the codes tried.

On 00c9eef the cold start missed its 15 µs stretch limit at tt and ss by up to 0.8 µs and met it at ff.
Nearly all of it was the logic's sequence up to the close (11.3-14.0 µs: the 1 µs bias wait, the
0.3 µs oscillator wait, five or six count windows with 0.25 µs of settling before each). The loop
then needs 0.8-1.9 µs from the close to stay within 10 ps, because the phase error at the close
is whatever the free-running search left (up to half a reference period) and vctrl moves from
vset to the lock voltage. At ff the redundant decision at 245 MHz reused the last trial's count,
so one window fewer ran. Shortening the logic's waits (the bias settles within 0.2 µs, the
oscillator's amplitude within 0.3 µs) was where the time could be found, since the loop is not
the limit. The taper of the pump's current at the rails moved the tt figures by less than 0.05 µs;
at ss and ff the cold start has not been rerun since the taper (the column says so).

The logic's shorter waits (a bias wait of 10 clk_q cycles and 2 cycles between search windows,
doc/logic.md) were run once, at tt, by `signoff sim signoff/fumarole.toml model --corner tt` on
branch wt/logic at 77444f2 (about 20 minutes of one core for the whole bench). The bench now also
prints coldstart_lock_us, the latest rise of the lock pin over the three runs, which gates nothing.

| corner | fref (MHz) | codes tried, last one kept | loop closed (µs) | lock pin (µs) | coldstart (µs) |
|---|---|---|---|---|---|
| tt | 245 | 8 12 10 9 8 9 | 11.40 | 29.42 | 12.65 |
| tt | 250 | 8 4 6 7 6 7 | 11.17 | 28.83 | 12.56 |
| tt | 255 | 8 4 6 5 4 5 | 10.96 | 28.28 | 12.50 |

coldstart_us is 12.65 µs at tt, inside the 15 µs stretch limit, and coldstart_lock_us is
29.42 µs. The search chose the same codes as before, and the loop closed 2.6 µs earlier. The lock
pin still rises about 16.8 µs after the phase error has settled, because lock after a close needs
four fine windows. ss and ff have not been rerun with these waits.

The co-simulation prints many "XSPICE time is behind vtime" messages from d_cosim late in each
run, with both times equal to the printed digits. They come from Icarus's 1 ps time grid
against ngspice's time points, and the logic's decisions do not depend on them.

![cold start at tt](plots/coldstart_tt.png)

## Planted fault

tests/faults/cp_trim_weights.patch wires the pump's trim groups with binary weights (trim1 4 units,
trim2 8), so the default trim gives 14 units in place of 10. On a scratch copy with the patch
applied, the model bench at tt fitted Icp 278 µA and a gain ratio of 1.41, and the model's
bandwidth came to 3.76 / 3.81 / 4.01 MHz at 7.84 / 8.0 / 8.16 GHz, so the bandwidth row failed
(`signoff sim signoff/fumarole.toml model --corner tt` from a scratch copy, recorded in
dd1f10c; the clean tree then gave 2.73-2.93 MHz). That was before the PFD's repair of design
review L3, and the fault has not been run on the model bench since. With the repair the clean
tree gives 1.96-2.09 MHz at tt (CI rehearsal of 25a8658), and design review C16 reads
2.69-2.88 MHz at tt with the fault, inside the row. The `[[fault]]` entry for this patch is caught by the cp bench's cp_current row, which
sees 13.75-13.84 units at tt (doc/cp.md), since the faults check reruns the row's bench at each
corner and the model bench costs some 20 minutes a corner.

The model's own row has a fault entry of its own. tests/faults/lpf_resistor_width.patch draws the
filter's resistor 1 µm wide at the length computed for 2 µm. On a scratch copy of 5a819e6 with the
patch applied, the model bench at tt (`signoff sim signoff/fumarole.toml model --corner tt`, 24
minutes of wall time beside one other run) fitted R 12.73 kΩ, and the bandwidth row failed.
Its gain_ratio was 0.980 (far_ratio 1.040) at the fit's 8.0 GHz lock voltage of 0.7315 V, which
the patch does not touch. The same scratch copy at ss and ff (the two side by side) fitted R
14.27 and 11.36 kΩ. Each run's bench printed:

| corner | bw_mhz (7.84 / 8.0 / 8.16 GHz) | pm_deg | gain_ratio |
|---|---|---|---|
| tt | 3.410 / 3.447 / 3.596 | 53.09 / 52.87 / 52.01 | 0.980 |
| ss | 3.190 / 3.354 / 3.684 | 50.05 / 48.90 / 46.64 | 1.038 |
| ff | 3.943 / 3.675 / 4.081 | 54.50 / 55.73 / 53.86 | 1.074 |

The row fails at every corner, and at ss the phase margin row fails too. The faults check reruns
the model bench at each corner for this entry, about 75 minutes of CPU in all (24-25 minutes of
wall time a corner here, 24.9 minutes at ss and 25.8 at ff).

## Not modelled, not built

- In the cold start the bias cell, the oscillator's amplitude and the dividers start at once:
  their start-up times (200 ns and 0.3 µs targets) and the feedback chain's latency (2.8 ns at
  tt) are not fitted. The logic waits 1 µs and 0.3 µs before it uses them, and the phase at the
  close does not depend on the latency, because fb runs free through the search.
- Preset's strength (1 mS) is an estimate, far stronger than the transistor pump's preset
  (IP level, above), and the window comparators have no hysteresis or offset.
- The cold start's band table is measured at five to eight codes and interpolated in between.
- The model's cases of design review R6 (reference stopped for 1 µs) and R9 (calibrated at
  -40 °C, run with the 125 °C tables) are not built.
- The pump's charge grows about 1.3 times as fast as the skew near zero and less far from it
  (doc/notes/pfd-reset-nonlinearity.md); the model takes the slope near zero for every skew,
  which overstates the gain for the first cycles of a ±50 ps start.
- The bias cell's settling and the pump's enable transient (design review L2) are not in the
  relock.
