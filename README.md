# fumarole-clock

fumarole-clock is an integer-N LC clock synthesizer IP on IHP SG13G2 for the ADC of a radar
receiver. It multiplies a 245–255 MHz reference by 32 to 7.84–8.16 GHz with an npn13G2 LC
oscillator (4-bit cap_cmim bank, MOS varactor), a tri-state PFD, a current-steering charge pump
with a replica amplifier and a passive second-order filter, and gives the ADC one half, one third
(a 50% HBT CML divide-by-3) or one sixth of that rate through one CML output buffer. HBT and CML
circuits run from 2.5 V, CMOS from 1.2 V. Every analog block is a transistor cell; the whole
transistor loop locks at the typical corner, and lock at every corner is shown by a settling run
with a fitted oscillator and by ten reference cycles on the whole transistor loop. The
SystemVerilog logic (rtl/) and the fitted ngspice loop model (model/) are built. After a wake
the feedback chain restarts in step with the reference, so that fb's first edge lands near a
reference edge, and the model relocks from that start. The jitter budget (model/budget.py) gives
an estimate from the pump's, filter's and oscillator's simulated noise. The divide-by-3 is drawn
(layout/div3.py) and signed off alone (signoff/div3.toml), and every bench that instances it
simulates its extraction. The standby bench, the logic's flow and the datasheet are not built
yet, and signoff/pending lists each.

## Block diagram

```
ref ─┬─► tspc_div2 ► tspc_div2 ─► clk_q (ref/4) ──────────────► logic (rtl/)
     ├─► retime (releases the dividers' reset on a reference edge; the chain starts 12 counts on)
     ▼
    pfd ─up/dn─► cp (+ replica amp) ─► lpf (R, C1, C2) ─vctrl─┬─► vco (+ amplitude loop) ◄─► coil (pi model, Q 10)
     ▲                                                         └─► vwin (0.29 / 0.91 V) ─► lo, hi
     │                                        vco buffer ─► 7.84–8.16 GHz
     │                             ┌──────────────┴───────────────┐
     │                      cml_div2 #1 (/2) ────┐             div3 (50 %) ─┬─► cml_div2 #5 (/6)
     │                             ▼             │                          │        │
     │                      cml_div2 #2, #3, #4  └──────► outbuf: 3:1 CML select ◄───┘
     │                             ▼                       and driver ─► outp/outn (150 fF per side)
     └── fb (250 MHz, strong qb) ◄─ tspc_div2 ◄─ cml2cmos
                          fb ─► tspc_div2 ► tspc_div2 ─► fbh, fbq (fb/2, fb/4: the count's bits)
bias: beta multiplier + HBT Vbe/ΔVbe reference ─► vbn_cml, vbn_div, vbn_div6 (replica swing of the
      unit and of the chain's scaled slices), icp_ref = Vref/R, itap (the varactor's taps), vset, vlo, vhi
```

Cells (one subcircuit a file, every size with its reason): `cells/`. Levels the benches include:
`top/coil.sp` (the coil's pi model), `top/fbdiv.sp` (the feedback chain), `top/fumarole.sp` (the
analog core; the IP level that joins it to the logic is not built yet). The contract between
cells (levels, the CML unit, bias currents): `doc/interfaces.md`. A page for each block's design
and measured figures: `doc/bias.md`, `doc/vco.md` (with the coil), `doc/lpf.md`, `doc/vwin.md`,
`doc/retime.md`, `doc/div3.md`, `doc/cp.md`, `doc/dividers.md`, `doc/outbuf.md`, `doc/logic.md`,
`doc/model.md`, `doc/pfd.md`, with the benches' own pages `doc/settle.md`, `doc/cycles.md`,
`doc/spur.md`, `doc/phase_step.md`, `doc/wake.md`. Two cells are reduced copies for stages that
use less: `cells/tspc_div2q.sp` (no qb, for ref/4 and the count stages) and `cells/outbuf_sw.sp`
(the select switch with its inhibit input, kept for div3); the four cml_div2 stages of the chain
share one reset level shift (`cml_rst` in `top/fbdiv.sp`). The review table (R1–R12, the plan's
four cases, L1–L14, C1–C17) is `doc/design_review.rst`.

## Results

Each figure names the run that made it. "The CI rehearsal of 5e028f2" is `.ci/run` on a clean
clone of that commit with an empty HOME on this session's host (AMD EPYC, 2.45 GHz as
/proc/cpuinfo reports it, 8 cores under KVM), 2026-12-22, sixteen signoff slots; its figures were read from its run folder.
"Bench, C" is `signoff sim signoff/fumarole.toml BENCH --corner C`. The cells and benches of this
commit are those of that rehearsal but for div3 and the start of the loop and cycles benches.
div3's benches ran on the schematic with single instances and estimated wire loads, and they now
simulate the drawn cell's extraction, which no whole run has used yet (doc/div3.md). The loop and
cycles benches start at the IP's own amplitude rest (design review D15): their rows come from their
own runs at tt, the loop bench at a904910 and the cycles bench at f453ac8 (its code unchanged since).

| requirement | row (figure) | limit | result | status |
|---|---|---|---|---|
| 1 band coverage | band_low (vco.f_low_ghz) | ≤ 7.84 GHz | 7.039–7.681 GHz; worst 7.681 at ff −40 °C | met (vco bench, each corner at −40 and 125 °C, the CI rehearsal of 5e028f2) |
| 1 band coverage | band_high (vco.f_high_ghz) | ≥ 8.16 GHz | 8.232–8.970 GHz; worst 8.232 at ss 125 °C | met (same run) |
| 1 band overlap | band_overlap (vco.overlap_steps) | ≥ 0.333 step | 0.531–1.045; worst 0.531 at ss 125 °C | met (same run) |
| margin | vco_swing (vco.swing_mvppd) | ≥ 400 mVppd | 575–774 mVppd; worst 575 at ss −40 °C | met (same run) |
| lock at tt | lock_freq (loop.freq_err_ppm) | ≤ 10 ppm | 8.04 ppm over the last 0.5 µs, started with the amplitude loop at its rest in the IP (oo 1.0851 V), at the lock voltage of runs 1 and 2 (0.72250 V, band 6) and with the offset deck's shift; the phase walks 4.3 ps to the IP's own offset (doc/notes/loop-start.md) | met (loop bench, tt, a904910) |
| lock at tt | lock_phase (loop.phase_pp_ps) | ≤ 10 ps | 0.23 ps over the last 100 ns (phase offset 4.34 ps) | met (same run) |
| 7 power | power (loop.power_mw) | ≤ 90 mW | 45.06 mW: vco 16.78, div3 12.99, feedback chain 9.09, outbuf 3.92, bias 1.55, cp 0.53, pfd 0.16, ref/4 0.011, vwin 0.010, retime 0.005, cml_div2 #5 (/6, gated) 0.000003 | met (loop bench, tt, a904910; the same in the CI rehearsal of 5e028f2) |
| lock at every corner | settle_freq, settle_phase (settle.freq_err_ppm, settle.phase_pp_ps) | ≤ 10 ppm, ≤ 10 ps | 0.117 ppm and 0.15 ps at tt, 0.031 and 0.13 at ss, 0.023 and 0.063 at ff (doc/settle.md) | met (settle bench, the CI rehearsal of 5e028f2) |
| lock at every corner | cycles_ratio, cycles_correction (cycles.ratio, cycles.correction) | 32, ≥ 0.5 | ratio 32 at tt, ss and ff; correction 1.083 (tt), 0.983 (ss), 1.104 (ff), with fb 50 ps late at the first pair (doc/cycles.md); started at its own amplitude rest in the IP, ratio 32 and correction 1.086 at tt (cycles bench, tt, f453ac8; ss and ff not run) | met (cycles bench, the CI rehearsal of 5e028f2) |
| 2 | bandwidth, phase_margin (model.bw_mhz, model.pm_deg) | 1.5–3 MHz, ≥ 50° | bandwidth 1.88–2.32 MHz (2.06/2.12/2.23 at tt, 1.88/1.98/2.01 at ss, 2.06/2.32/2.15 at ff for 7.84/8.0/8.16 GHz); phase margin 60.8–62.6° (fitted model, doc/model.md) | met (model bench, same run) |
| 3 | jitter (noise.jitter_ps) | ≤ 1.2 ps at ss | 0.572 ps at ss, an estimate: pump 0.425, oscillator 0.113, filter 0.058, with the dividers and PFD (0.3) and the /2 and outbuf (0.2) at their allocations (doc/noise.md) | met (noise bench, ss, the CI rehearsal of 5e028f2) |
| 4 | ref_spur (spur.ref_spur_dbc) | ≤ −42 dBc | −86.4 dBc at tt, −84.2 at ss, −89.3 at ff; the larger of the sidebands at fref and fref/2 (doc/spur.md) | met (spur bench, same run) |
| 5 | duty3 | 50 ± 1.5 % | duty bench on the schematic (e2 repairs, estimated wire loads), mean ± 3σ of 20 samples: met at tt −40 °C, ff −40 °C and ff 125 °C, missed at tt 125 °C (48.23 %), ss −40 °C (48.39 %) and ss 125 °C (47.90–52.00 %); the pins miss 50 ± 1.5 % except at ff −40 °C (signoff sim ... duty --samples 20 on commit db6c34d) | pending |
| 6 | relock (model.relock_err_ps) | ≤ 10 ps | 0.254 ps at tt, 0.272 at ss, 0.255 at ff, 3.0–3.5 µs after a wake from 1 ms of standby (droop 9.5, 7.1 and 15.3 mV), each the worse of two starts: fb's first edge where the chain's own restart puts it (fitted: +55.6, +507.8 and −290.5 ps) and one oscillator period further out (fitted model, doc/model.md) | met (model bench, same run) |
| stretch | coldstart (model.coldstart_us) | ≤ 15 µs (stretch, gates nothing) | 12.46 µs at tt, 13.03 at ss, 12.11 at ff, the largest of fref 245, 250 and 255 MHz, with the logic co-simulated; the lock pin rises at 28.83, 28.28 and 28.28 µs (coldstart_lock_us, printed) | printed (model bench, same run) |
| 8 | standby_power | | not built (standby bench) | pending |
| 9 | model_agreement (phase_step.diff_pct) | ≤ 20 % | 7.45 % at tt, 15.96 % at ss, 9.36 % at ff: the model bench's own fit, made again in the bench's run, against the settle deck's transistors for a 100 ps reference step; natural frequency 0.836/0.838 MHz and damping 0.930/0.861 (transistors/model) at tt, 0.759/0.738 MHz and 1.028/0.907 at ss, 0.890/0.967 MHz and 0.832/0.818 at ff (doc/phase_step.md) | met (phase_step bench, same run) |
| margin | divider_range (divider.fmax_ghz) | ≥ 9 GHz | 14 GHz at tt, ss and ff, the top of the bench's 8–14 GHz list; every stage swings 526–629 mVppd at its own input frequency, and the chain draws 9.14 mW at tt (doc/dividers.md) | met (divider bench, same run) |
| margin | div3_fmax (div3_range.fmax_ghz), signoff/div3.toml | ≥ 9 GHz at −40 and 125 °C | 9.75 GHz at ss 125 °C, 11.25 at ss −40, 11.25 and 12.75 at tt, 13.5 and 15.0 (the search's top) at ff, on the extraction of the drawn cell (doc/div3.md) | met (div3_range bench, `signoff run -j 1 signoff/div3.toml` on a4f28c8) |
| margin | out_swing (outbuf.swing_mvppd) | ≥ 400 mVppd | 468–628 mVppd into 150 fF, each output at its highest frequency; worst 468 at ss, /2 (doc/outbuf.md) | met (outbuf bench, same run) |
| logic | logic_bench (logic.failures) | 0 | 0 failures (doc/logic.md) | met (logic bench, same run) |
| logic | flow_setup, flow_hold, flow_drc | | the flow is not built | pending |

The project's own rows and goals, beside the specification's:

| row (figure) | bound | result | status |
|---|---|---|---|
| lock_freq goal (loop.freq_err_ppm) | ≤ 3 ppm | 8.04 ppm (1.08 in the CI rehearsal of 5e028f2, read on the amplitude loop's transient) | **not met** (design review D15; pending; loop bench, tt, a904910) |
| lock_excursion (loop.phase_excursion_ps) | ≤ 3 ps | 4.62 ps: the phase error's largest excursion after the close from its mean over the last 100 ns | **not met** (design review D15; pending; same run) |
| power goal (loop.power_mw) | ≤ 47 mW at tt | 45.06 mW | met (same run) |
| pfdcp_offset (pfdcp.offset_ps) | ±5 ps | −1.77 ps at tt, −3.11 at ss, +2.15 at ff | met (pfdcp bench, the CI rehearsal of 5e028f2) |
| pfdcp_gain (pfdcp.gain_ratio) | 1.0–1.2 | 1.036 at tt, 1.026 at ss, 1.075 at ff: the charge slope over ±20 ps about the zero that a coarse pass finds, over the pump's DC current (doc/pfd.md) | met (same run) |
| cp_enable_kick (cp.en_kick_fc) | ≤ 2 fC | 0.68 fC at tt, 1.27 at ss, 0.36 at ff | met (cp bench, same run) |
| cp_current (cp.icp_units) | 9.5–10.5 units | 9.96 at tt, 9.92 at ss, 10.10 at ff (up and down current over icp_ref, nominal trim) | met (cp bench, same run) |
| cp_replica_overshoot (cp.replica_overshoot_pct) | ≤ 13 % | 0.03 % at tt, 0.11 % at ss, 8.2 % at ff, worst of 0.25, 0.6 and 0.95 V | met (cp bench, same run) |
| out_edge_err (outbuf.edge_err_ps) | ≤ 0.5 ps | 0.005–0.083 ps at the pins for each output | met (outbuf bench, same run) |
| wake_skew (wake.skew_ps) | ±150 ps | −18.1…+126.2 ps at tt, +405.6…+575.4 at ss, −335.2…−155.6 at ff, over 7.84 and 8.16 GHz and four input phases at the release (doc/wake.md) | **not met** at ss and ff (pending; wake bench, same run) |
| relock_lock (model.relock_lock_us) | ≤ 1.5 µs | 1.395 µs at tt, 1.835 at ss, 1.320 at ff after the wake | **not met** at ss (pending; model bench, same run) |
| relock_window (model.relock_window_mv) | ≥ 0 mV | 234.8 mV at tt, 137.5 at ss, 112.1 at ff inside vwin's vlo–vhi | met (model bench, same run) |
| vco_switch_v (vco.switch_v_max) | ≤ 1.32 V | 1.14–1.26 V; worst at ff, the on bit's gate against its bulk (doc/vco.md) | met (design review L5; vco bench, same run) |
| vco_vce_min (vco.vce_min) | ≥ 0.4 V | the pair's own Vce: 0.445–0.469 V at −40 °C, 0.188 (ff), 0.243 (tt), 0.306 (ss) at 125 °C, at code 0 and 0.95 V | **not met** at 125 °C (design review L6; pending; same run) |
| vco_startup_gain (vco.startup_gain) | ≥ 2 | 2.23–5.13 against the tank alone; worst at ss 125 °C (code 15, 0.25 V) | met (design review C7; same run) |
| vco_tail_vce (vco.tail_vce_max) | ≤ 1.6 V | 0.73–1.30 V; worst at ff −40 °C | met (same run) |
| vco_kvco_ratio (vco.kvco_ratio) | 0.82–1.22 | 0.935–1.092 (Kvco at 0.30 V over 0.90 V on the 8 GHz band) | met (design review C9; same run) |

Planted faults, each rerun at every corner by signoff: the pump's trim groups wired with binary
weights (tests/faults/cp_trim_weights.patch, caught by cp_current), a shift-in word applied
whatever its length (tests/faults/logic_partial_word.patch, caught by logic_bench), and the
filter's resistor drawn at half its width (tests/faults/lpf_resistor_width.patch, caught by the
model's bandwidth row at tt, ss and ff). The CI rehearsal of 5e028f2 caught all three (its faults
check, 3 of 3, 632 s): logic_bench read 5 failures, cp_current 13.68–14.03 units, and the
bandwidth 3.27–4.24 MHz at all nine points.

Other figures: Kvco 208–224 MHz/V at 8.0 GHz over the corners and temperatures and a drift of
−7.5 to −15.7 ppm/K between the −40 and 125 °C tables (vco bench, the CI rehearsal of 5e028f2); hold
leakage into vctrl at 125 °C 0.63, 0.52 and 0.91 nA at tt, ss and ff (model bench, bias off, same
run), and 17.5 pA more from the vctrl test point (make vctrl-mon); the largest band step
0.339–0.466 V of vctrl against the vwin window of 0.62 V (design review case 3, vco bench, same
run); the oscillator's amplitude loop settles within 1% 245 ns after en at tt (make vco-amp,
doc/vco.md); 10·Icp·R_filter 1.259–1.304 V over every corner and −40…125 °C (bias hand sweeps).

Plots: doc/plots/lock_tt.png (vctrl and the phase error of the loop bench's closed deck at tt,
the CI rehearsal of 25a8658; doc/plots/plot_lock.py), doc/plots/settle_ff.png (the settle bench
at ff), doc/plots/spur_tt.png (vctrl's ripple, spur bench at tt), doc/plots/vco_tuning_tt.png
(tuning curves, vco bench by hand at tt 27 °C in the first stage).

## Commands on a fresh machine

```
make loop CORNER=tt     # the whole transistor loop at tt: lock, power (by block) and spur
make check              # the test command that .ci/run calls: pytest, the pending list, signoff run
make layout             # draw div3, sign it off alone, write build/extracted/div3.spice
```

`signoff` (the project's sign-off command, on this machine's PATH; `signoff help`) is a tool the
project needs: `make check` draws div3 (layout/div3.py, with KLayout's Python module, $PYTHON_EXE)
and ends with `signoff run` on signoff/div3.toml and then signoff/fumarole.toml, whose last lines
are the verdicts. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed stands on the
pending list, signoff/pending, which CI prints. make builds a virtual environment (.venv, from the
system's python3 with numpy, pytest and matplotlib, the packages the project imports) before its
first Python step and puts it first on PATH, so the benches that signoff starts run in it;
`.ci/run` installs apt's python3-venv where the system's python3 lacks it. The other make targets: `make bench BLOCK=vco
CORNER=ss [MISMATCH=1]` runs one bench; `make corners` runs every bench at every corner;
`make loop-behavioural SWAP=0..3` runs the behavioural loop and its swaps (a design aid);
`make logic` runs the logic's bench and reset test in Icarus;
`make model CORNER=tt` runs the fitted loop model (doc/model.md), and `make noise CORNER=ss` the
jitter budget (doc/noise.md). `make datasheet` stops with a message naming its pending row, since
the datasheet is not built yet.

## Run time (design review R7, L12, C17)

One ngspice thread a run. Two hosts appear below: the Intel Xeon at 2.0 GHz (8 cores) of the
earlier sessions, and this session's AMD EPYC at 2.45 GHz (8 cores under KVM). The architecture
saw the same whole run take 1.9 times as long on a 2.0 GHz host as on a 2.6 GHz one.

- **The whole transistor loop** (on the Xeon, before the amplitude loop) costs about 41 ms a time point on one core with nothing else
  running (doc/notes/loop-runtime.md), about 205 points a ns at the 5 ps step; eight runs at once
  make each about 1.4 times slower. PSP, the MOS model, takes about half of it. KLU with abstol
  1e-10 and vntol 1e-5 costs 0.81 of the default solver on the closed deck's first 27 ns, with
  the same points and iterations and 0.83 ppm of frequency (doc/notes/loop-klu.md). The IP now
  holds 510 MOS (545 before): the shared cml_div2 reset shift, outbuf_sel and tspc_div2q cost
  0.90 (0.87–0.93) a point on the same window (paired runs, doc/notes/loop-runtime.md).
- **The loop bench** measures its own start (four short oscillator runs at the deck's step for
  band and voltage, the amplitude loop's rest in the IP by two short runs and run 1 beside the
  offset deck, then run 2 at run 1's lock voltage), then runs its closed deck of 0.523 µs once,
  and raises its own priority (nice −10). At a904910, alone on the EPYC, it took 40.3 CPU minutes
  (8.5 for the start, 31.7 for the closed run; 37:46 of wall, `/usr/bin/time -v`), about 38 scaled
  by clock to a 2.6 GHz host, over the target of 35 (pending row `run-time`). In the CI
  rehearsal of 5e028f2, with the start at the vco bench's amplitude rest, it took 33.7 (5.3 and
  28.4). In the CI rehearsal of 3aaa49f on the
  Xeon, before the oscillator's amplitude loop and the scaled chain, it took 76.1 (9.6 and 66.5).
  The two figures come from different hosts, so how much of the change is the host's and how much
  the cells' was not measured.
- **Bench times at one corner**, minutes of wall in the CI rehearsal of 5e028f2 (sixteen runs on
  eight cores, so about twice their CPU time): phase_step 37; settle 23–24; model 22–23; cycles
  16–20 (7.5–10.0 CPU minutes, printed); spur 14; vco 9–11 for each temperature; wake 7–8;
  divider, outbuf and pfdcp 5–8; noise 5 (ss only); cp 1; logic under 1.
- **A whole `signoff run`**: `.ci/run` on a clean clone of 5e028f2 with an empty HOME, sixteen
  slots (twice the host's cores, so the loop bench, the sixteenth run in the rows' order, starts
  at once), took 2,911 s (48.5 minutes) of wall time, installs and pytest included: 2,269 s for
  the benches and 632 s for the three faults, which signoff runs after them (the model's fault
  reruns the model bench at three corners). Its processes used 19,191 CPU seconds, 5.33
  core-hours, with nothing else running on the host. The benches' critical path was phase_step
  (37 minutes at each corner). It ended SIGNOFF FAIL on one item alone, the pending row of the
  lock_freq goal under which nothing failed any more; d804397 removed that row. The CI rehearsal
  of d804397 (the same cells and benches, with a helper's one or two ngspice runs beside it)
  ended SIGNOFF OPEN in 3,577 s (59.6 minutes: 2,920 s of benches, 649 s of faults) with 20,817
  CPU seconds, 5.78 core-hours. The CI rehearsal of 3aaa49f (on the Xeon) took 6,216 s and 11.1
  core-hours.
- **The drawn divide-by-3's own run**: `signoff run -j 1 signoff/div3.toml` (DRC, LVS, pex, the
  div3_range bench at three corners and two temperatures, and the LVS fault) took 8.7 CPU minutes
  and 8 min 46 s of wall time on the EPYC; DRC and LVS take seconds, and the bench's five short
  transients a corner and temperature take the rest (doc/div3.md). No whole run with both
  configurations has been timed.
- **Does the plan hold?** In part, and not shown for the slow host. On the 2.45 GHz EPYC the loop
  bench's 33.7 CPU minutes and the whole run's 48.5 minutes scale by clock to about 31.8 and 45.7
  minutes on a 2.6 GHz host, within 35 and 48. No 2.0 GHz host was run this session. By the
  architecture's ratio of 1.9 between its two hosts the whole run would take about 92 minutes on
  one, against 90. The 5.33 core-hours miss 5 by 7% (pending row `run-time`), and the duty bench
  (120 runs of at most 30 CPU seconds) and the drawn block's configuration are still to come.
- **The phase_step bench** fits only what its model side steps: the 8.0 GHz band, the pump's DC
  currents and gain near zero error, the filter and the PFD's reset pulse (`fit.middle_fit`, the
  model bench's own functions). Its transistor deck leaves out the window comparators, which the
  step does not read (40 of the deck's some 210 devices). `signoff sim signoff/fumarole.toml
  phase_step --corner tt` under `/usr/bin/time -v` took 19.3 CPU minutes on ce11c53 and 15.7 on
  26dcd0f (the fit 5.0 and 3.3, the transistor deck 12.5 and 10.6), with other simulations on the
  host. Every fitted parameter the bench prints agreed to the last printed digit. The transistor
  response moved by 0.04 ps RMS and diff_pct went from 7.45% to 7.64% (doc/phase_step.md). On the
  tree of ddffe32 the bench took 17.3 CPU minutes at ss and 16.7 at ff, and its parameters equalled
  the model bench's at both.
- **The model bench** is unchanged: 10.2 CPU minutes at tt on ce11c53 (by its files' times, the fit
  5.2 minutes, the two relock runs 3.1, the three cold starts 1.9). A step that is fine only near
  the ref crossings cut the relock runs to under a minute, but moved relock_err_ps at ss from 0.27
  to 0.64-0.84 ps, so it was not kept (doc/notes/model-relock-step.md). The cold start keeps its three reference
  frequencies, because the slowest of them differs by corner.
- **The model's fault** still reruns the whole model bench at three corners, about 31 CPU
  minutes. A fault's rerun gets the same environment as a bench run (corner, supplies, header,
  netlist and folder) and names no row, as a scratch configuration with a command bench that
  wrote its environment showed, and the locked figures model.relock_err_ps and model.coldstart_us
  keep the relock and the cold start in the bench named model. We found no lever for it that
  does not judge the row itself.
- **What this leaves.** The phase_step change saves about 3.6 CPU minutes at tt, and likely as
  much at ss and ff, whose before was not run: about 0.2 core-hours of the 1.5 that must come out
  of the existing benches to make room for the duty bench and the drawn block's configuration. The
  settle and spur benches were not changed or run, and no whole run was made.

## What was run and what was not

- The drawn divide-by-3: `signoff run -j 1 signoff/div3.toml` on 112b7c9 ended SIGNOFF PASS (no
  DRC violation, LVS match, 500.9 fF of wiring, div3_fmax 13.5 GHz at ss 125 °C and more
  elsewhere, the LVS fault caught), and the duty bench ran on its extraction at ss 125 °C only
  (Divide-by-3, "Duty at ss 125 °C on the extraction"). The outbuf bench ran at tt on the
  extraction of the former drawing (doc/outbuf.md). The loop bench ran at tt on that extraction
  too (`signoff sim -j 1 signoff/fumarole.toml loop
  --corner tt` on d6f25c9, beside other ngspice runs on the host): lock at 0.7466 V on band 6 (0.7285 V
  on the schematic), lock_freq 2.02 ppm, lock_phase 3.15 ps, power 45.03 mW with div3 12.95 mW,
  spur −82.4 dBc, 37.9 CPU minutes (5.2 for the start, 32.7 for the closed run). No other bench
  of signoff/fumarole.toml and no other corner has run on the extraction yet.

- Run through signoff: `.ci/run` on a clean clone of 5e028f2 (the cells and benches of this
  commit), every bench at its corners and the three faults, with the figures above. It ended
  SIGNOFF FAIL on one item, the stale pending row of the lock_freq goal (1.08 ppm, met), which
  d804397 removed; every other failure stands on the pending list. The same on d804397 ended
  SIGNOFF OPEN with the same figures. Before it, each block of
  the oscillator and chain work ran its benches through `signoff sim` on its own branch
  (doc/vco.md, doc/dividers.md, doc/noise.md).
- The start at the amplitude loop's rest in the IP (design review D15), through `signoff sim` at
  tt: the loop bench at f453ac8 (run 1's lock voltage alone: lock_freq 9.54 ppm, excursion
  5.72 ps) and at a904910 (with run 2: the figures above), the cycles bench at f453ac8, and one
  copy of run 2's deck by hand (doc/notes/loop-start.md). The loop bench was not run at ss or ff,
  and the whole `signoff run` was not run on these commits.
- Loop starts tried at tt, each a whole loop bench or its closed deck: vctrl and C1 held through
  0.1 ohm (15.93 ppm) and through 100 ohm with the pump's pull (9.21 ppm), both on branch
  wt/loophold, not merged (doc/notes/loop-rest-offset.md).
- Run by hand: the pump's hold leakage at 125 °C (doc/cp.md), the pfd+cp steps of
  doc/notes/pfd-gain.md and pfd-static-offset.md, the oscillator's attempts of
  doc/notes/vco-switch-rating.md, vco-startup-gain.md and vco-amplitude-loop.md, the amplitude
  loop's settling after en (make vco-amp, doc/vco.md), the offset decks of
  doc/notes/loop-rest-offset.md, the count gate's freeze and the vctrl test point (make
  count-gate, make vctrl-mon), the logic's slips on scratch copies (doc/logic.md), and each cell's
  own benches of the first stage (doc/notes/).
- Not run: the transistor loop at ss and ff beyond the cycles bench's ten cycles; mismatch of any
  cell but div3 (first stage, by hand); the dividers' and output path's phase noise (allocations
  in the jitter budget); the amplitude loop's rest for each band code (every table run starts at
  code 8's rest, doc/notes/vco-pair-vce.md); the standby bench; the crossings of the
  specification's ranges (pending `crossings`); the model's cases with the reference removed and
  with drift (design review R6, R9). No cell is drawn; every schematic carries estimated wire
  capacitance, written as such.
- Design failures met on the way, each with its cause and fix: doc/notes/. Open ones stand in
  signoff/pending.
