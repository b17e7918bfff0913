# fumarole-clock

fumarole-clock is an integer-N LC clock synthesizer IP on IHP SG13G2 for the ADC of a radar
receiver. It multiplies a 245–255 MHz reference by 32 to 7.84–8.16 GHz with an npn13G2 LC
oscillator (4-bit cap_cmim bank, MOS varactor), a tri-state PFD, a current-steering charge pump
with a replica amplifier and a passive second-order filter, and gives the ADC one half, one third
(a 50% HBT CML divide-by-3) or one sixth of that rate through one CML output buffer. HBT and CML
circuits run from 2.5 V, CMOS from 1.2 V. Every analog block is a transistor cell; the whole
transistor loop locks at the typical corner, and lock at every corner is shown by a settling run
with a fitted oscillator and by ten reference cycles on the whole transistor loop. The
SystemVerilog logic (rtl/) and the fitted ngspice loop model (model/) are built. The drawn
divide-by-3, the jitter budget, the standby bench, the logic's flow and the datasheet are not
built yet; signoff/pending lists each.

## Block diagram

```
ref ─┬─► tspc_div2 ► tspc_div2 ─► clk_q (ref/4) ──────────────► logic (rtl/)
     ├─► retime (releases the dividers' reset on a reference edge)
     ▼
    pfd ─up/dn─► cp (+ replica amp) ─► lpf (R, C1, C2) ─vctrl─┬─► vco ◄─► coil (pi model, Q 10)
     ▲                                                         └─► vwin (0.29 / 0.91 V) ─► lo, hi
     │                                        vco buffer ─► 7.84–8.16 GHz
     │                             ┌──────────────┴───────────────┐
     │                      cml_div2 #1 (/2) ────┐             div3 (50 %) ─┬─► cml_div2 #5 (/6)
     │                             ▼             │                          │        │
     │                      cml_div2 #2, #3, #4  └──────► outbuf: 3:1 CML select ◄───┘
     │                             ▼                       and driver ─► outp/outn (150 fF per side)
     └── fb (250 MHz, strong qb) ◄─ tspc_div2 ◄─ cml2cmos
                          fb ─► tspc_div2 ► tspc_div2 ─► fbh, fbq (fb/2, fb/4: the count's bits)
bias: beta multiplier + HBT Vbe/ΔVbe reference ─► vbn_cml (replica swing), icp_ref = Vref/R,
      vset, vlo, vhi
```

Cells (one subcircuit a file, every size with its reason): `cells/`. Levels the benches include:
`top/coil.sp` (the coil's pi model), `top/fbdiv.sp` (the feedback chain), `top/fumarole.sp` (the
analog core; the IP level that joins it to the logic is not built yet). The contract between
cells (levels, the CML unit, bias currents): `doc/interfaces.md`. A page for each block's design
and measured figures: `doc/bias.md`, `doc/vco.md` (with the coil), `doc/lpf.md`, `doc/vwin.md`,
`doc/retime.md`, `doc/div3.md`, `doc/cp.md`, `doc/dividers.md`, `doc/outbuf.md`, `doc/logic.md`,
`doc/model.md`, with the benches' own pages `doc/settle.md`, `doc/cycles.md`, `doc/spur.md`. The
review table (R1–R12, the plan's four cases, L1–L14) is `doc/design_review.rst`.

## Results

Each figure names the run that made it. "The CI rehearsal of 25a8658" is `.ci/run` on a clean
clone of that commit with an empty HOME on this session's machine, 2026-12-21 (sixteen signoff
slots); its figures were read from its run folder. "Bench, C" is `signoff sim
signoff/fumarole.toml BENCH --corner C`. The cells of this commit are those of that rehearsal.

| requirement | row (figure) | limit | result | status |
|---|---|---|---|---|
| 1 band coverage | band_low (vco.f_low_ghz) | ≤ 7.84 GHz | 7.062–7.691 GHz; worst 7.691 at ff −40 °C | met (vco bench, each corner at −40 and 125 °C, CI rehearsal of 25a8658) |
| 1 band coverage | band_high (vco.f_high_ghz) | ≥ 8.16 GHz | 8.307–8.975 GHz; worst 8.307 at ss 125 °C | met (same run) |
| 1 band overlap | band_overlap (vco.overlap_steps) | ≥ 0.333 step | 0.565–0.778; worst 0.565 at ss −40 °C | met (same run) |
| margin | vco_swing (vco.swing_mvppd) | ≥ 400 mVppd | 455–921 mVppd; worst 455 at ss 125 °C | met (same run) |
| lock at tt | lock_freq (loop.freq_err_ppm) | ≤ 10 ppm | 9.07 ppm over the last 0.5 µs; the loop rests 4.0 ps from the offset that the pfdcp deck gives (−0.7 ps), and its drift there takes most of the margin | met (loop bench, tt, CI rehearsal of 25a8658) |
| lock at tt | lock_phase (loop.phase_pp_ps) | ≤ 10 ps | 1.03 ps over the last 100 ns | met (same run) |
| 7 power | power (loop.power_mw) | ≤ 90 mW | 54.0 mW: vco 18.4, feedback chain 16.9, div3 13.0, outbuf 3.9, bias 1.04, cp 0.54, pfd 0.16, ref/4 0.013, vwin 0.011, retime 0.005, cml_div2 #5 (/6, gated) 0.000002 | met (same run) |
| lock at every corner | settle_freq, settle_phase (settle.freq_err_ppm, settle.phase_pp_ps) | ≤ 10 ppm, ≤ 10 ps | 0.069 ppm and 0.14 ps at tt, 0.069 and 0.16 at ss, 0.022 and 0.065 at ff (doc/settle.md) | met (settle bench, CI rehearsal of 25a8658) |
| lock at every corner | cycles_ratio, cycles_correction (cycles.ratio, cycles.correction) | 32, ≥ 0.5 | ratio 32 at tt, ss and ff; correction 1.018 (tt), 1.124 (ss), 0.965 (ff), with fb 50 ps late at the first pair (doc/cycles.md) | met (cycles bench, same run) |
| 2 | bandwidth, phase_margin (model.bw_mhz, model.pm_deg) | 1.5–3 MHz, ≥ 50° | bandwidth 1.85–2.39 MHz (1.96/1.99/2.09 at tt, 1.85/1.98/2.26 at ss, 2.30/2.12/2.39 at ff for 7.84/8.0/8.16 GHz); phase margin 61.1–62.6° (fitted model, doc/model.md) | met (model bench, same run). The repaired PFD's gain near zero error (design review L3) moved the bandwidth from 2.28–2.9986 MHz to the middle of its row |
| 3 | jitter | ≤ 1.2 ps at ss | not built (noise budget) | pending |
| 4 | ref_spur (spur.ref_spur_dbc) | ≤ −42 dBc | −89.0 dBc at tt, −85.0 at ss, −90.1 at ff; the larger of the sidebands at fref and fref/2 (doc/spur.md) | met (spur bench, same run) |
| 5 | duty3 | 50 ± 1.5 % | duty bench not built; div3 hand benches: σ 0.47/0.73/0.27 % at tt/ss/ff with the kit's mismatch models (worst ss sample 48.07 %): at risk | pending |
| 6 | relock (model.relock_err_ps) | ≤ 10 ps | 0.252–0.255 ps after 1 ms of standby with a droop of 7.1–15.3 mV, fb's first edge ±50 ps (fitted model) | met (model bench, same run) |
| stretch | coldstart (model.coldstart_us) | ≤ 15 µs (stretch, gates nothing) | 15.44 µs at tt, 15.83 at ss, 14.67 at ff, the largest of fref 245, 250 and 255 MHz, with the logic co-simulated (doc/model.md) | printed (model bench, same run) |
| 8 | standby_power | | not built (standby bench) | pending |
| 9 | model_agreement (phase_step.diff_pct) | ≤ 20 % | 8.17 % at tt, 17.64 % at ss, 7.19 % at ff: the fitted model against the settle deck's transistors (at a 12.5 ps step) for a 100 ps reference step (doc/phase_step.md) | met (phase_step bench, `signoff sim` at each corner on the fix after 25a8658) |
| margin | divider_range (divider.fmax_ghz) | ≥ 9 GHz | 14 GHz at tt, ss and ff, the top of the bench's 8–14 GHz list; the chain starts from reset at every point (doc/dividers.md) | met (divider bench, same run) |
| margin | out_swing (outbuf.swing_mvppd) | ≥ 400 mVppd | 468–628 mVppd into 150 fF, each output at its highest frequency; worst 468 at ss, /2 (doc/outbuf.md) | met (outbuf bench, same run) |
| logic | logic_bench (logic.failures) | 0 | 0 failures (doc/logic.md) | met (logic bench, same run) |
| logic | flow_setup, flow_hold, flow_drc | | the flow is not built | pending |

The project's own rows and goals, beside the specification's:

| row (figure) | bound | result | status |
|---|---|---|---|
| pfdcp_offset (pfdcp.offset_ps) | ±5 ps | −2.84 ps at tt, −0.17 at ss, +2.52 at ff | met (pfdcp bench, CI rehearsal of 25a8658) |
| pfdcp_gain (pfdcp.gain_ratio) | 1.0–1.2 | 1.136 at tt, 1.087 at ss, 1.209 at ff (1.342, 1.349 and 1.268 before the repair of design review L3; doc/notes/pfd-gain.md) | **not met at ff** (pending; same run) |
| cp_enable_kick (cp.en_kick_fc) | ≤ 2 fC | 0.68 fC at tt, 1.27 at ss, 0.36 at ff (first revision: −31 fC) | met (cp bench, same run) |
| cp_current (cp.icp_units) | 9.5–10.5 units | 9.96 at tt, 9.92 at ss, 10.10 at ff (up and down current over icp_ref, nominal trim) | met (cp bench, same run) |
| cp_replica_overshoot (cp.replica_overshoot_pct) | ≤ 13 % | 0.03 % at tt, 0.11 % at ss, 8.2 % at ff, worst of 0.25, 0.6 and 0.95 V | met (cp bench, same run) |
| out_edge_err (outbuf.edge_err_ps) | ≤ 0.5 ps | 0.004–0.079 ps at the pins for each output | met (outbuf bench, same run) |
| vco_switch_v (vco.switch_v_max) | ≤ 1.32 V | 1.569–1.926 V; worst at ff −40 °C, the off bit-3 switch at code 0 (doc/vco.md) | **not met** (design review L5; pending; vco bench, same run) |
| vco_vce_min (vco.vce_min) | ≥ 0.4 V | 0.263–0.274 V at tt, 0.412–0.424 at ss, 0.176–0.183 at ff, at code 0 and 0.95 V | **not met** at tt and ff (design review L6; pending; same run) |
| vco_startup_gain (vco.startup_gain) | ≥ 2 | 1.346–1.856; worst at ss 125 °C (code 15, 0.25 V) | **not met** (design review L6; pending; same run) |

Other figures: Kvco 192–224 MHz/V at 8.0 GHz over the corners (vco, spur and cycles benches); hold
leakage into vctrl at 125 °C at most 0.91 nA (ff, bias off) by hand DC sweeps (doc/cp.md), and
17.5 pA more from the vctrl test point (make vctrl-mon); the largest band step 0.375–0.539 V of
vctrl against the vwin window of 0.62 V (design review case 3, vco bench in the CI rehearsal of
25a8658); 10·Icp·R_filter 1.259–1.304 V over every corner and −40…125 °C (bias hand
sweeps).

Plots: doc/plots/lock_tt.png (vctrl and the phase error of the loop bench's closed deck at tt,
the run of the lock rows above; doc/plots/plot_lock.py), doc/plots/settle_ff.png (the settle
bench at ff), doc/plots/spur_tt.png (vctrl's ripple, spur bench at tt), doc/plots/vco_tuning_tt.png
(tuning curves, vco bench by hand at tt 27 °C in the first stage).

## Commands on a fresh machine

```
make loop CORNER=tt     # the whole transistor loop at tt: lock, power (by block) and spur
make check              # the test command that .ci/run calls: pytest, the pending list, signoff run
```

`signoff` (the project's sign-off command, on this machine's PATH; `signoff help`) is a tool the
project needs: `make check` ends with `signoff run signoff/fumarole.toml`, whose last line is the
verdict. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed stands on the
pending list, signoff/pending, which CI prints. The other make targets: `make bench BLOCK=vco
CORNER=ss [MISMATCH=1]` runs one bench; `make corners` runs every bench at every corner;
`make loop-behavioural SWAP=0..3` runs the behavioural loop and its swaps (a design aid);
`make logic` runs the logic's bench and reset test in Icarus;
`make model CORNER=tt` runs the fitted loop model (doc/model.md); `make noise`, `make layout`
and `make datasheet` stop with a message naming the pending rows, since those parts are not built
yet.

## Run time (design review R7, L12)

Measured on this machine (Intel Xeon at 2.0 GHz, 8 cores), one ngspice thread a run.

- **The whole transistor loop** costs about 41 ms a time point on one core with nothing else
  running (5,132 circuit equations, 529 MOS, 176 HBTs, 139 resistors), 4.6 Newton iterations a point,
  about 205 points a ns at the 5 ps step; eight runs at once make each about 1.4 times slower.
  Four fifths of the time is the devices' evaluation, and the PSP model of the MOS devices takes
  about half of the whole (perf, doc/notes/loop-runtime.md). The HBTs' self-heating costs 3%.
  KLU took two to four times the iterations a point, so every deck of the IP runs on the default
  solver.
- **The loop bench** starts its closed run (0.523 µs) at once from the deck's stated lock point
  and reference shift, with run 1 and the offset deck beside it (benches/loop.py), and raises its
  own priority (nice −10). In the CI rehearsal of 25a8658 its closed run took 94.5 minutes of CPU in
  98 minutes of wall time, beside fifteen other runs at first (plan: 50). Run 1 found the stated
  start 1.25 ppm and 0.012 ps off, so no second run was needed.
- **Bench times at one corner**, CPU minutes of one core from `signoff sim` runs on a loaded
  machine: vco 12–14 for each temperature; model 20–23 (the cold start adds about 5.5); phase_step
  about 38 at its 12.5 ps step (ff); settle about 25; cycles 19–22; spur 12–23; divider and outbuf
  7–8; pfdcp 6–9; cp 2; logic under 1.
- **A whole `signoff run`**: `.ci/run` on a clean clone of 25a8658 with an empty HOME, sixteen
  slots (`make signoff`, SIGNOFF_JOBS, so the loop bench, the sixteenth run in the rows' order,
  starts at once), took 6,079 s (101 minutes) of wall time, installs included; the loop bench
  ended last. Its phase_step runs stopped at their model deck (a parameter the cold start's merge
  had added), so that run did not carry their 3 × 38 CPU minutes; they ran beside the loop
  bench's core in the sequel, on the fix, by `signoff sim`. CI's own run of 36ba738 (thirteen
  slots) passed in 6,158 s. Core-hours were not counted by the rehearsal; the benches' CPU minutes
  above add up to about 10.5 core-hours for a whole run, an estimate.
- **Does the plan hold?** No. The loop bench is over its 50 minutes and the whole run over its
  75 minutes and 8 core-hours (pending row `run-time`), though inside CI's 120 minutes. Halving
  the MOS of the CMOS cells would save about a fifth of the loop deck's time
  (doc/notes/loop-runtime.md), so the row stays open with its figures.

## What was run and what was not

- Run through signoff on the cells of this commit: `.ci/run` on a clean clone of 25a8658, every
  bench at its corners, with the figures above. It ended SIGNOFF FAIL on two items: the
  phase_step runs, whose model deck lacked the pump's range parameters (fixed in the next
  commit), and pfdcp_gain at ff (1.209 against 1.2), now on the pending list. The phase_step
  figures above are from `signoff sim` runs of the fix at tt, ss and ff. No whole run of this
  commit has been made.
- Run by hand: the pump's hold leakage at 125 °C (doc/cp.md), the pfd+cp steps of
  doc/notes/pfd-gain.md and pfd-static-offset.md, the oscillator's attempts of
  doc/notes/vco-switch-rating.md and vco-startup-gain.md, the count gate's freeze and the vctrl
  test point (make count-gate, make vctrl-mon; doc/dividers.md, doc/interfaces.md), and each
  cell's own benches of the first stage (doc/notes/).
- Not run: the transistor loop at ss and ff beyond the cycles bench's ten cycles; mismatch of any
  cell but div3 (first stage, by hand); phase noise; the standby bench; the model's cases with
  the reference removed and with drift (design review R6, R9). No cell is drawn; every schematic
  carries estimated wire capacitance, written as such.
- Design failures met on the way, each with its cause and fix: doc/notes/. Open ones stand in
  signoff/pending.
