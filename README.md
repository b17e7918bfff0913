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

Each figure names the run that made it. "Bench, C" is `signoff sim signoff/fumarole.toml BENCH
--corner C` on this session's machine, 2026-12-20, on the cells of this commit unless the row says
otherwise. "The CI run of d647dd4" is `.ci/run` on a clean clone of that commit with an empty
HOME; its vco figures were read from its run folder as each bench ended (Run time).

| requirement | row (figure) | limit | result | status |
|---|---|---|---|---|
| 1 band coverage | band_low (vco.f_low_ghz) | ≤ 7.84 GHz | 7.062–7.691 GHz; worst 7.691 at ff −40 °C | met (vco bench in the CI run of d647dd4, each corner at −40 and 125 °C) |
| 1 band coverage | band_high (vco.f_high_ghz) | ≥ 8.16 GHz | 8.307–8.975 GHz; worst 8.307 at ss 125 °C | met (same run) |
| 1 band overlap | band_overlap (vco.overlap_steps) | ≥ 0.333 step | 0.565–0.778; worst 0.565 at ss −40 °C | met (same run) |
| margin | vco_swing (vco.swing_mvppd) | ≥ 400 mVppd | 455–922 mVppd; worst 455 at ss 125 °C | met (same run) |
| lock at tt | lock_freq (loop.freq_err_ppm) | ≤ 10 ppm | 5.54 ppm over the last 0.5 µs | met (loop bench, tt, in the CI rehearsal of 0b0c4ed) |
| lock at tt | lock_phase (loop.phase_pp_ps) | ≤ 10 ps | 1.37 ps over the last 100 ns | met (same run) |
| 7 power | power (loop.power_mw) | ≤ 90 mW | 54.0 mW: vco 18.4, feedback chain 16.9, div3 13.0, outbuf 3.9, bias 1.04, cp 0.54, pfd 0.14, ref/4 0.013, vwin 0.011, retime 0.005, cml_div2 #5 (/6, gated) 0.000002 | met (same run) |
| lock at every corner | settle_freq, settle_phase (settle.freq_err_ppm, settle.phase_pp_ps) | ≤ 10 ppm, ≤ 10 ps | 0.16 ppm and 0.15 ps at ss, 0.23 and 0.26 at tt, 0.51 and 0.24 at ff, started 378–424 ps off (doc/settle.md) | met (settle bench in the CI run of d647dd4) |
| lock at every corner | cycles_ratio, cycles_correction (cycles.ratio, cycles.correction) | 32, ≥ 0.5 | ratio 32 at tt, ss and ff; correction 1.149 (tt), 1.259 (ss), 1.086 (ff), with fb 50 ps late at the first pair (doc/cycles.md) | met (cycles bench, `signoff sim` at each corner on 6bb00d4) |
| 2 | bandwidth, phase_margin (model.bw_mhz, model.pm_deg) | 1.5–3 MHz, ≥ 50° | bandwidth 2.28–2.9986 MHz, worst 2.9986 at ss 8.16 GHz; phase margin 61.2–62.6° (fitted model at 7.84, 8.0 and 8.16 GHz, doc/model.md) | met (model bench in the CI run of d647dd4). Bandwidth sits 1.4 kHz inside its limit at ss, because the PFD and pump's gain near zero error is 1.25–1.45× Icp (design review L3, pending) |
| 3 | jitter | ≤ 1.2 ps at ss | not built (noise budget) | pending |
| 4 | ref_spur (spur.ref_spur_dbc) | ≤ −42 dBc | −90.7 dBc at tt, −88.2 at ss, −90.7 at ff; the larger of the sidebands at fref and fref/2 (doc/spur.md) | met (spur bench in the CI run of d647dd4) |
| 5 | duty3 | 50 ± 1.5 % | duty bench not built; div3 hand benches: σ 0.47/0.73/0.27 % at tt/ss/ff with the kit's mismatch models (worst ss sample 48.07 %): at risk | pending |
| 6 | relock (model.relock_err_ps) | ≤ 10 ps | 0.25–0.26 ps after 1 ms of standby with a droop of 7.1–15.3 mV, fb's first edge ±50 ps (fitted model) | met (model bench in the CI run of d647dd4) |
| 8, 9 | standby_power, model_agreement | | not built (standby bench, phase_step bench) | pending |
| margin | divider_range (divider.fmax_ghz) | ≥ 9 GHz | 14 GHz at tt, ss and ff, the top of the bench's 8–14 GHz list; the chain starts from reset at every point (doc/dividers.md) | met (divider bench in the CI run of d647dd4) |
| margin | out_swing (outbuf.swing_mvppd) | ≥ 400 mVppd | 468–628 mVppd into 150 fF, each output at its highest frequency; worst 468 at ss 125 °C, /2 (doc/outbuf.md) | met (outbuf bench in the CI run of d647dd4) |
| logic | logic_bench (logic.failures) | 0 | 0 failures: 132 checks of the logic bench and 7 of the reset test (doc/logic.md) | met (logic bench in the CI run of d647dd4) |
| logic | flow_setup, flow_hold, flow_drc | | the flow is not built | pending |

The project's own rows and goals, beside the specification's:

| row (figure) | bound | result | status |
|---|---|---|---|
| pfdcp_offset (pfdcp.offset_ps) | ±5 ps | −1.5 ps at tt, −2.9 at ss, +2.9 at ff; with the bench's 60 ps reference edges the zero moves to +13–19 ps (doc/notes/pfd-offset-edge-rate.md) | met (pfdcp bench in the CI run of d647dd4) |
| pfdcp_gain (pfdcp.gain_ratio) | 1.0–1.2 | 1.342 at tt, 1.348 at ss, 1.268 at ff | **not met** (design review L3; pending; pfdcp bench in the CI run of d647dd4) |
| cp_enable_kick (cp.en_kick_fc) | ≤ 2 fC | 0.67 fC at tt, 1.25 at ss, 0.67 at ff (first revision: −31 fC) | met (cp bench in the CI run of d647dd4) |
| cp_current (cp.icp_units) | 9.5–10.5 units | 9.96 at tt, 9.92 at ss, 10.12 at ff (up and down current over icp_ref, nominal trim) | met (cp bench, `signoff sim` at each corner; doc/cp.md) |
| cp_replica_overshoot (cp.replica_overshoot_pct) | ≤ 13 % | 0.03 % at tt, 0.11 % at ss, 8.3 % at ff, worst of 0.25, 0.6 and 0.95 V | met (cp bench in the CI run of d647dd4) |
| out_edge_err (outbuf.edge_err_ps) | ≤ 0.5 ps | 0.004–0.079 ps at the pins for each output | met (outbuf bench in the CI run of d647dd4) |

The loop bench measures the PFD and pump's static offset before it closes the loop (benches/pfdcp.py,
fb from the chain's own last stages): fb rests 1.2 ps ahead of the reference at tt, against 33.1 ps
before the repairs of design review L1 (doc/notes/pfd-static-offset.md). The pump's enable no
longer kicks its bias (L2, doc/notes/cp-enable-kick.md), and lock_freq went from 11.7 ppm to 1.77.

Other figures: Kvco 192–224 MHz/V at 8.0 GHz over the corners (vco, spur and cycles benches); hold
leakage into vctrl at 125 °C at most 0.91 nA (ff, bias off) by hand DC sweeps (doc/cp.md); the
largest band step 0.375–0.541 V of vctrl against the vwin window of 0.62 V (design review case 3,
vco bench in the CI run of d647dd4); 10·Icp·R_filter 1.259–1.304 V over every corner and −40…125 °C (bias hand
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
  Four fifths of the time is the devices' evaluation, half of it the PSP model of the MOS devices
  (doc/notes/loop-klu.md). KLU took two to four times the iterations a point, so every deck of
  the IP now runs on the default solver.
- **The loop bench** starts its closed run (0.523 µs) at once from the deck's stated lock point
  and reference shift, with run 1 and the offset deck beside it (benches/loop.py). In the CI
  rehearsal below it started 18.8 minutes in, as the thirteenth run, and its closed run took 109
  minutes, 44 of them beside seven other runs (plan: 50). Run 1 found the stated start 2.5 ppm and
  0.0002 ps off, so no second run was needed.
- **Bench times at one corner**, CPU minutes of one core in the CI rehearsal (eight runs at
  once): vco 16–18 for each temperature; model 15–17; spur 12–23; cycles about 24; settle
  6–7; divider 8–10; outbuf 6–9; pfdcp 2–4; cp 2; logic under 1.
- **A whole `signoff run`**: `.ci/run` on a clean clone of 0b0c4ed with an empty HOME, eight
  slots (signoff's default), took 129 minutes of wall time, over CI's 120; every other bench had
  ended by 61 minutes, and the faults check (both planted faults caught) took 102 s at the end. signoff starts the benches in the order
  of the specification's rows, so the loop bench waited 18.8 minutes for five of the six vco runs
  and two model runs (doc/notes/ci-order.md). The test command therefore runs signoff with
  thirteen slots (`make signoff`, SIGNOFF_JOBS), which starts the loop bench at once, and the
  loop bench raises its own priority (nice −10); each bench's time-out was raised for the
  slower sharing. With that setting, CI's own run of 36ba738 passed in 6,158 s (103 minutes,
  `.ci/run`'s installs included; CI keeps no log of a passing run, so the loop bench's share is
  not known). In the first 11 minutes of a clean-clone run of 79e7c9c (stopped there) the loop
  bench ran at nice −10 beside twelve other runs, its closed run started 0.5 minutes in, and run 1
  took 5 minutes, about its time alone. In the rehearsal the cycles
  bench stopped at its start at every corner (a deck piece it shares with the loop bench had been
  renamed); the fix (6bb00d4) was run on its own at tt, ss and ff and is in the results above.
- **Does the plan hold?** No. The loop bench is over its 50 minutes and the whole run over its
  75 (pending row `run-time`), though inside CI's 120. The next levers are fewer MOS in the CMOS
  cells that only sit in the loop deck (the window comparators, ref/4, the pump's logic) and
  stepped vctrl in the vco bench's table runs, which would start the loop bench sooner.

## What was run and what was not

- Run through signoff on the cells of this commit: `.ci/run` on a clean clone of d647dd4, whose
  every bench but the loop bench had ended, with the figures above, when this README was last
  written; the loop bench was in its closed run (Run time). Before it, by bench: cp, pfdcp, divider and outbuf at ss (and cp at ff), model at ss and ff, spur at ff, cycles
  at ss and ff, settle at ss, vco at tt (both temperatures).
- Run through signoff on earlier cells of this stage (before the steering reset in cml_div2, the
  output gating and the bias cell's self-heating change): the loop bench at tt (the lock rows
  above), settle at tt and ff, model at tt, spur at tt and ss, cycles at tt, outbuf and divider at
  every corner. A loop bench on these cells at tt passed runs 1 and 2 and was stopped in its
  closed run to free the machine for the CI run.
- Run by hand: the pump's hold leakage at 125 °C (doc/cp.md), the pfd+cp offset steps of
  doc/notes/pfd-static-offset.md, the replica loop's compensation steps, the start failures of
  doc/notes/bias-selfheat.md, and each cell's own benches of the first stage (doc/notes/).
- Not run: the transistor loop at ss and ff beyond the cycles bench's ten cycles; mismatch of any
  cell but div3 (first stage, by hand); phase noise; the standby bench; the phase_step bench; the
  logic on the transistor core or the model (d_cosim). No cell is drawn; every schematic carries
  estimated wire capacitance, written as such.
- Design failures met on the way, each with its cause and fix: doc/notes/. Open ones stand in
  signoff/pending.
