# The fitted loop model

The model is the loop at one corner, reduced to what sets its dynamics: the oscillator's frequency
against vctrl in the band that holds the target, the filter, and the PFD and pump's charge against
the skew of fb behind ref. Every parameter is measured at the corner by short transistor runs
(`model/fit.py`), and the model then gives the bandwidth and phase margin at 7.84, 8.0 and
8.16 GHz and the relock after standby (`model/relock.py`). The `model` bench runs both:

    make model CORNER=tt            # signoff sim signoff/fumarole.toml model --corner tt

## Parts

**Oscillator and /32** (`model/vco.va`). The state is the excess phase of fb against
fnom = 32 fref, in fb cycles:

    d xph / dt = (f(vctrl) - fnom) / 32
    fb = 0.5 + 0.5 tanh(4 sin(2 pi (fnom / 32 t + xph + phase0)))

f(vctrl) is the quadratic through the band's three measured points. We integrate the excess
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

The pump's currents are the measured up and down currents at the lock voltage, scaled so that their
mean equals the charge-against-skew slope that `benches/pfdcp.py` measures near zero error. That
slope is 1.45 times the slope at ±300 ps at tt with the repaired PFD and pump (design review L3),
so the loop is about 45% hotter than Icp alone would make it.

## Fit

`model/fit.py` runs these decks one after another in the bench's folder, each through the
corner's header and netlist:

| run | circuit | gives |
|---|---|---|
| vco_cNN_vXXXX | benches/vco.py's deck (dividers' load, vbn_cml from the bias cell), 8 ns, measured over 3-8 ns | band codes nearest 7.84, 8.0 and 8.16 GHz at vset 0.6 V, each at 0.6 V and at its estimated lock voltage ± 0.05 V |
| icp_dc | bias cell and pump, up or down on, vctrl swept 0.25-0.95 V | Icp up and down against vctrl |
| leak | bias cell (on and off), pump and window comparators in hold, filter, 125 °C | the largest leakage into vctrl over 0.25-0.95 V |
| lpf_ac | the filter cell, .ac at 0.4 and 100 MHz | R, C1, C2 |
| reset | PFD on the pump, ref and fb together | the reset pulse's width |
| pfdcp_* | benches/pfdcp.py at the 8.0 GHz lock voltage | the slope near zero error, the static offset |

Trapezoidal integration turns the tank by 2 atan(w h / 2) a step instead of w h, so the simulated
oscillator runs slow by about (w h)^2 / 12, 0.13% at the vco runs' 2.5 ps step
(doc/notes/loop-runtime.md). Each frequency is corrected for the steps the run actually took
(`measure.trap_corrected`). The band chosen for each frequency is the one whose frequency at vset
is nearest, as the band search chooses it.

## Figures

**Bandwidth and phase margin** come from the closed form of `model/loop_design.py` with the fitted
R, C1 and C2, Kvco from the band's quadratic at its lock voltage, and the PFD and pump's gain from
the measured slope scaled by the pump's mean current at that band's lock voltage.

**Droop**: droop_mv = leakage × 1 ms / (C1 + C2), with the largest leakage of the leak run.

**Relock** (`model/loop.sp`). Standby leaves C1 and C2 at the lock voltage plus the droop. The
dividers are released 0.5 µs after wake (the wake target: bias and amplitude take 0.3 µs, then
retime waits for a reference edge), fb's first edge lands 50 ps early or 50 ps late against ref's,
and the pump is enabled 1 ns before that pairing. Both cases run 3.0 µs from release with a
0.5 ps maximum step. The figure is the largest |t_fb - t_ref| over the ref edges 3.0-3.5 µs after
wake, from interpolated crossings of ref and fb at 0.5. Each run also checks that vctrl ends
within 2 mV of the lock voltage and that every ref edge in the window has its fb edge.

The PFD's static offset (offset_ps, printed) is not put into the model: relock_err_ps is the
error of the relock itself, and the offset is judged by the transistor loop's lock_phase row.

## Parameters and results

The figures below come from the model bench run through signoff on the tree that holds the
repaired PFD and pump (merge 16c3e92): `signoff sim signoff/fumarole.toml model --corner C` for
tt, ss and ff. Each run took 13-15 minutes of one core.

Oscillator, per band (7.84 / 8.0 / 8.16 GHz):

| corner | band codes | lock voltage (V) | Kvco (MHz/V) |
|---|---|---|---|
| tt | 9 / 7 / 5 | 0.678 / 0.732 / 0.734 | 209.2 / 212.9 / 224.8 |
| ss | 5 / 3 / 1 | 0.713 / 0.690 / 0.613 | 195.4 / 209.0 / 237.9 |
| ff | 14 / 11 / 9 | 0.702 / 0.512 / 0.602 | 210.9 / 192.0 / 218.7 |

PFD, pump and filter (the pump at the 8.0 GHz lock voltage):

| corner | Icp up / down (µA) | gain ratio | pump gain (µA) | reset pulse (ps) | static offset (ps) | R (kΩ) | C1 (pF) | C2 (pF) | leakage at 125 °C (nA) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 197.2 / 197.3 | 1.454 | 285.3 | 138.7 | -0.09 | 6.401 | 62.13 | 3.914 | 0.630 |
| ss | 174.7 / 174.9 | 1.369 | 245.9 | 190.3 | -3.02 | 7.178 | 68.35 | 4.306 | 0.519 |
| ff | 229.7 / 230.2 | 1.252 | 288.3 | 104.4 | 2.82 | 5.712 | 55.92 | 3.523 | 0.907 |

Results (limits: bandwidth 1.5-3 MHz, phase margin ≥ 50°, relock ≤ 10 ps):

| corner | bw_mhz (7.84 / 8.0 / 8.16 GHz) | pm_deg | droop_mv | relock_err_ps (fb −50 / +50 ps) |
|---|---|---|---|---|
| tt | 2.734 / 2.771 / 2.926 | 62.6 / 62.5 / 62.4 | 9.54 | 0.252 / 0.258 |
| ss | 2.454 / 2.629 / 3.001 | 62.3 / 62.0 / 61.2 | 7.14 | 0.254 / 0.254 |
| ff | 2.473 / 2.284 / 2.575 | 62.1 / 61.6 / 62.3 | 15.26 | 0.254 / 0.254 |

The bandwidth misses its 3 MHz limit at ss at 8.16 GHz by 0.8 kHz (3.0008 MHz), where Kvco is
highest (238 MHz/V in code 1). The cause is the PFD and pump's gain near zero error, 1.25-1.45
times their gain at ±300 ps, against the 1.0-1.2 that design review L3 targets: at a gain ratio of
1.2 the same point gives 2.63 MHz, and the icp trim one step lower (0.8×) gives 2.40 MHz. The
phase margin stays above 61° everywhere. The droop at ff (15.3 mV, 0.91 nA at 125 °C with the
ff models) is just over the 15 mV that the held-voltage budget allows, and still relocks. The relock error is the model's own residue after
2.5 µs of closed loop: the loop has settled from both 50 ps starts and the droop well before the
window.

## Planted fault

tests/faults/cp_trim_weights.patch wires the pump's trim groups with binary weights (trim1 4 units,
trim2 8), so the default trim gives 14 units in place of 10. On a scratch copy with the patch
applied, the model bench at tt fitted Icp 278 µA and a gain ratio of 1.41, and the model's
bandwidth came to 3.76 / 3.81 / 4.01 MHz at 7.84 / 8.0 / 8.16 GHz, so the bandwidth row failed
(`signoff sim signoff/fumarole.toml model --corner tt` from the scratch copy; the clean tree
gives 2.73-2.93 MHz). The `[[fault]]` entry for this patch is caught by the cp bench's cp_current row, which
sees 13.75-13.84 units at tt (doc/cp.md), since the faults check reruns the row's bench at each
corner and the model bench costs some 15 minutes a corner.

## Not modelled, not built

- The cold start (coldstart_us) needs the logic co-simulated by d_cosim; it is not built, and
  neither are the start-up times and the divider latency it would use.
- The pump's charge grows about 1.3 times as fast as the skew near zero and less far from it
  (doc/notes/pfd-reset-nonlinearity.md); the model takes the slope near zero for every skew,
  which overstates the gain for the first cycles of a ±50 ps start.
- The bias cell's settling and the pump's enable transient (design review L2) are not in the
  relock.
