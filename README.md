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
four cases, L1–L14, C1–C17, D1–D15) is `doc/design_review.rst`.

## Results

Each figure names the run that made it. "The CI rehearsal of b1904a0" is `.ci/run` on a clean
clone of that commit with an empty HOME and only the system's python3 (Debian's 3.13) on PATH, on
this session's host (AMD EPYC, 2.45 GHz as /proc/cpuinfo reports it, 8 cores under KVM),
2026-12-23, sixteen signoff slots; its figures were read from its run folder. It ended SIGNOFF
FAIL on two benches at ff whose operating points failed: the outbuf bench's /6 run on the drawn
divide-by-3's extraction, and the vco bench's bias-cell point with the buffer's split tails.
Commits 2ff30f3 and 445a501 run such a start again with a 1 GΩ shunt and with gmin 1e-10, and
those two benches then ran through `signoff sim` at every corner (outbuf) and at ff (vco), where
their figures below come from. "Bench, C" is `signoff sim signoff/fumarole.toml BENCH --corner C`.
The cells of this commit are those of that rehearsal, and so are the benches but for those two
starts. The CI rehearsal of 8e41a6b (the same conditions, on those mends, the logic's fbgate
repair and the documents' changes) ended with exit 0: SIGNOFF PASS for signoff/div3.toml and
SIGNOFF OPEN for signoff/fumarole.toml, every failed item on the pending list. The CI rehearsal
of dfb4863 (the same conditions, with 32 signoff slots, the loop bench's whole-IP decks on the
default solver, the duty bench's held start and the model bench's runs at once) also ended with
exit 0, SIGNOFF PASS and SIGNOFF OPEN. Its loop bench gives the lock rows below (8.13 ppm, 0.42 ps
and 4.73 ps under KLU in that of b1904a0, power unchanged), and every other row's least and
largest figure in its values.csv equals the figures below at the digits given.

| requirement | row (figure) | limit | result | status |
|---|---|---|---|---|
| 1 band coverage | band_low (vco.f_low_ghz) | ≤ 7.84 GHz | 7.049–7.694 GHz; worst 7.694 at ff −40 °C | met (vco bench, each corner at −40 and 125 °C: tt and ss in the CI rehearsal of b1904a0, ff on 445a501) |
| 1 band coverage | band_high (vco.f_high_ghz) | ≥ 8.16 GHz | 8.250–8.976 GHz; worst 8.250 at ss 125 °C | met (same runs) |
| 1 band overlap | band_overlap (vco.overlap_steps) | ≥ 0.333 step | 0.621–1.002; worst 0.621 at ss 125 °C | met (same runs) |
| margin | vco_swing (vco.swing_mvppd) | ≥ 400 mVppd | 659–757 mVppd at div3's input, every point at its own amplitude rest; worst 659 at ss 125 °C | met (same runs) |
| lock at tt | lock_freq (loop.freq_err_ppm) | ≤ 10 ppm | 8.34 ppm over the last 0.5 µs, started with the amplitude loop at its rest in the IP, at the lock voltage of runs 1 and 2 (0.6824 V, band 6) and with the offset deck's shift (doc/notes/loop-start.md) | met (loop bench, tt, the CI rehearsal of dfb4863) |
| lock at tt | lock_phase (loop.phase_pp_ps) | ≤ 10 ps | 0.36 ps over the last 100 ns | met (same run) |
| 7 power | power (loop.power_mw) | ≤ 90 mW | 45.65 mW: vco 17.40, div3 12.95, feedback chain 9.10, outbuf 3.92, bias 1.55, cp 0.54, pfd 0.16, ref/4 0.011, vwin 0.010, retime 0.005, cml_div2 #5 (/6, gated) 0.000002 | met (same run) |
| lock at every corner | settle_freq, settle_phase (settle.freq_err_ppm, settle.phase_pp_ps) | ≤ 10 ppm, ≤ 10 ps | 0.119 ppm and 0.154 ps at tt, 0.307 and 0.122 at ss, 0.122 and 0.088 at ff, with a behavioural oscillator and /32 fitted at the corner (doc/settle.md) | met (settle bench, the CI rehearsal of b1904a0) |
| lock at every corner | cycles_ratio, cycles_correction (cycles.ratio, cycles.correction) | 32, ≥ 0.5 | ratio 32 at tt, ss and ff; correction 1.113 (tt), 1.040 (ss), 1.142 (ff), with fb 50 ps late at the first pair and the amplitude loop at its rest in the IP (doc/cycles.md) | met (cycles bench, same run) |
| 2 | bandwidth, phase_margin (model.bw_mhz, model.pm_deg) | 1.5–3 MHz, ≥ 50° | bandwidth 1.876–2.320 MHz (1.88/2.12/2.21 at tt, 1.96/2.06/2.09 at ss, 1.99/2.29/2.32 at ff for 7.84/8.0/8.16 GHz); phase margin 60.5–62.6° (fitted model, doc/model.md) | met (model bench, same run) |
| 3 | jitter (noise.jitter_ps) | ≤ 1.2 ps at ss | 0.574 ps at ss, an estimate: pump 0.426, oscillator 0.122, filter 0.058, with the dividers and PFD (0.3) and the /2 and outbuf (0.2) at their allocations, not simulated (doc/noise.md) | met (noise bench, ss, same run) |
| 4 | ref_spur (spur.ref_spur_dbc) | ≤ −42 dBc | −86.5 dBc at tt, −84.2 at ss, −89.2 at ff; the larger of the sidebands at fref and fref/2 (doc/spur.md) | met (spur bench, same run) |
| 5 | duty3 (duty.duty_pct) | 50 ± 1.5 %, mean ± 3σ of 20 samples | on the drawn block's extraction: 48.58–51.23 % at tt −40 °C and 48.87–51.03 % at ff −40 °C (met), 48.17–52.08 % at tt 125 °C, 48.15–51.37 % at ss −40 °C, 47.62–52.42 % at ss 125 °C, 48.54–51.76 % at ff 125 °C; three attempts recorded (doc/div3.md) | **not met** (pending; duty bench, same run) |
| 6 | relock (model.relock_err_ps) | ≤ 10 ps | 0.255 ps at tt, 0.274 at ss, 0.255 at ff, 3.0–3.5 µs after a wake from 1 ms of standby (droop 9.5, 7.1 and 15.3 mV), each the worse of two starts: fb's first edge where the chain's own restart puts it (fitted: +55.6, +507.8 and −290.5 ps) and one oscillator period further out (fitted model, doc/model.md) | met (model bench, same run) |
| stretch | coldstart (model.coldstart_us) | ≤ 15 µs (stretch, gates nothing) | 12.98 µs at tt, 13.22 at ss, 10.20 at ff, the largest of fref 245, 250 and 255 MHz, with the logic co-simulated; the lock pin rises at 29.42, 28.83 and 27.22 µs (coldstart_lock_us, printed) | printed (model bench, same run) |
| 8 | standby_power | | not built (standby bench) | pending |
| 9 | model_agreement (phase_step.diff_pct) | ≤ 20 % | 10.16 % at tt, 14.02 % at ss, 6.98 % at ff: the model bench's own fit of the 8.0 GHz band, pump, filter and reset pulse against the settle deck, whose oscillator and /32 are behavioural fits to the same oscillator runs (design review D12), for a 100 ps reference step; natural frequency 0.843/0.834 MHz and damping 0.955/0.858 (settle deck/model) at tt, 0.768/0.757 MHz and 1.033/0.921 at ss, 0.916/0.952 MHz and 0.857/0.805 at ff (doc/phase_step.md) | met (phase_step bench, same run) |
| margin | divider_range (divider.fmax_ghz) | ≥ 9 GHz | 14 GHz at tt, ss and ff, the top of the bench's 8–14 GHz list; every stage swings 526–629 mVppd at its own input frequency, and the chain draws 9.14 mW at tt (doc/dividers.md) | met (divider bench, same run) |
| margin | div3_fmax (div3_range.fmax_ghz), signoff/div3.toml | ≥ 9 GHz at −40 and 125 °C | 13.5 GHz at ss 125 °C, 14.25 at ss −40 °C, 15.0 (the search's top) at tt and ff, on the extraction of the drawn cell (doc/div3.md) | met (div3_range bench, same run) |
| margin | out_swing (outbuf.swing_mvppd) | ≥ 400 mVppd | 467.8–629.0 mVppd into 150 fF, each output at its highest frequency; worst 467.8 at ss, /2 (doc/outbuf.md) | met (outbuf bench at tt, ss and ff on 2ff30f3) |
| logic | logic_bench (logic.failures) | 0 | 0 failures: 160 checks in the bench, 12 in the reset test, whose core holds fb high while its dividers are in reset (doc/logic.md) | met (logic bench, the CI rehearsal of 8e41a6b) |
| logic | flow_setup, flow_hold, flow_drc | | the flow is not built | pending |

The drawn divide-by-3's own configuration (signoff/div3.toml) ended SIGNOFF PASS in the same
run: no DRC violation in the kit's KLayout deck (density and antenna rules not run), LVS match
(96 devices after merging, 8 ports), 500.9 fF of wiring, 20,131 µm², and its LVS fault caught.

The project's own rows and goals, beside the specification's:

| row (figure) | bound | result | status |
|---|---|---|---|
| lock_freq goal (loop.freq_err_ppm) | ≤ 3 ppm | 8.34 ppm: started on frequency at the IP's own amplitude rest, the phase walks from the offset deck's zero to the IP's own static offset inside the window (doc/notes/loop-start.md) | **not met** (design review D15; pending; loop bench, tt, the CI rehearsal of dfb4863) |
| lock_excursion (loop.phase_excursion_ps) | ≤ 3 ps | 4.82 ps: the phase error's largest excursion after the close from its mean over the last 100 ns | **not met** (design review D15; pending; same run) |
| power goal (loop.power_mw) | ≤ 47 mW at tt | 45.65 mW | met (same run) |
| pin_duty (duty.pin_duty_pct) | 50 ± 1.5 %, mean ± 3σ of 20 samples | 48.54–51.16 % at ff −40 °C (met); 48.14–51.40 % at tt −40 °C, 47.14–52.95 % at tt 125 °C, 47.52–51.60 % at ss −40 °C, 46.16–53.73 % at ss 125 °C, 47.84–52.34 % at ff 125 °C | **not met** (design review C13; pending; duty bench, the CI rehearsal of b1904a0) |
| pfdcp_offset (pfdcp.offset_ps) | ±5 ps | −2.60 ps at tt, −3.62 at ss, +1.84 at ff | met (pfdcp bench, same run) |
| pfdcp_gain (pfdcp.gain_ratio) | 1.0–1.2 | 1.032 at tt, 1.038 at ss, 1.075 at ff: the charge slope over ±20 ps about the zero that a coarse pass finds, over the pump's DC current (doc/pfd.md) | met (same run) |
| cp_enable_kick (cp.en_kick_fc) | ≤ 2 fC | 0.68 fC at tt, 1.27 at ss, 0.36 at ff | met (cp bench, same run) |
| cp_current (cp.icp_units) | 9.5–10.5 units | 9.96 at tt, 9.92 at ss, 10.10 at ff (up and down current over icp_ref, nominal trim) | met (cp bench, same run) |
| cp_replica_overshoot (cp.replica_overshoot_pct) | ≤ 13 % | 0.03 % at tt, 0.11 % at ss, 8.2 % at ff, worst of 0.25, 0.6 and 0.95 V | met (cp bench, same run) |
| out_edge_err (outbuf.edge_err_ps) | ≤ 0.5 ps | 0.004–0.054 ps at the pins for each output | met (outbuf bench at tt, ss and ff on 2ff30f3) |
| wake_skew (wake.skew_ps) | ±150 ps | −18.1…+126.2 ps at tt, +405.6…+575.4 at ss, −335.2…−155.6 at ff, over 7.84 and 8.16 GHz and four input phases at the release (doc/wake.md) | **not met** at ss and ff (design review D5; pending; wake bench, the CI rehearsal of b1904a0) |
| relock_lock (model.relock_lock_us) | ≤ 1.5 µs | 1.392 µs at tt, 1.826 at ss, 1.348 at ff after the wake | **not met** at ss (pending; model bench, same run) |
| relock_window (model.relock_window_mv) | ≥ 0 mV | 198.1 mV at tt, 173.8 at ss, 68.5 at ff inside vwin's vlo–vhi | met (model bench, same run) |
| vco_switch_v (vco.switch_v_max) | ≤ 1.32 V | 1.14–1.26 V; worst at ff, the on bit's gate against its bulk (doc/vco.md) | met (design review L5; vco bench, tt and ss in the same run, ff on 445a501) |
| vco_vce_min (vco.vce_min) | ≥ 0.4 V | the pair's own least Vce, every point at its own rest: 0.464–0.639 V; worst 0.464 at ff 125 °C (code 0, 0.25 V); the largest Vce 1.559 V at ff −40 °C | met (design review D1, L6; same runs) |
| vco_startup_gain (vco.startup_gain) | ≥ 2 | 2.30–5.26 against the tank alone; worst at ss 125 °C (code 15, 0.25 V) | met (design review C7; same runs) |
| vco_tail_vce (vco.tail_vce_max) | ≤ 1.6 V | 1.04–1.43 V; worst at ff 125 °C | met (same runs) |
| vco_kvco_ratio (vco.kvco_ratio) | 0.82–1.22 | 0.975–1.076 (Kvco at 0.30 V over 0.90 V on the 8 GHz band) | met (design review C9; same runs) |

Planted faults, each rerun at every corner by signoff: the pump's trim groups wired with binary
weights (tests/faults/cp_trim_weights.patch, caught by cp_current), a shift-in word applied
whatever its length (tests/faults/logic_partial_word.patch, caught by logic_bench), the filter's
resistor drawn at half its width (tests/faults/lpf_resistor_width.patch, caught by the model's
bandwidth row), and one OR collector's via left out of the divide-by-3's drawing
(tests/faults/div3_or_via.patch, caught by LVS in signoff/div3.toml). The CI rehearsal of b1904a0 caught all four (fumarole.toml's three in 660 s, div3.toml's one by LVS), and so did that of dfb4863 (427 s).

Other figures: Kvco 215.7–231.4 MHz/V at 8.0 GHz over the corners and temperatures and a drift of
−3.3 to −11.3 ppm/K between the −40 and 125 °C tables; the settled swing within 2.6% (tt), 1.6%
(ss) and 3.2% (ff) of the middle of −40, 27 and 125 °C (vco bench runs of doc/vco.md); hold
leakage into vctrl at 125 °C 0.63, 0.52 and 0.91 nA at tt, ss and ff (model bench, bias off, the
CI rehearsal of b1904a0), and 17.5 pA more from the vctrl test point (make vctrl-mon); the
amplitude within 1% of its settled value 294 ns after en at ss 125 °C, code 15, with the bias
cell started with it (make vco-amp, doc/vco.md); 10·Icp·R_filter 1.259–1.304 V over every corner
and −40…125 °C (bias hand sweeps of the first stage).

Plots: doc/plots/lock_tt.png (vctrl and the phase error of the loop bench's closed deck at tt,
the CI rehearsal of 25a8658; doc/plots/plot_lock.py), doc/plots/settle_ff.png (the settle bench
at ff, an earlier cell set), doc/plots/spur_tt.png (vctrl's ripple, spur bench at tt, an earlier
cell set), doc/plots/vco_tuning_tt.png (tuning curves, vco bench by hand at tt 27 °C in the first
stage), doc/plots/div3_layout.png (the drawn divide-by-3, doc/plots/plot_layout.py).

## Commands on a fresh machine

```
make loop CORNER=tt     # the whole transistor loop at tt: lock, power (by block) and spur
make check              # the test command that .ci/run calls: pytest, the pending list, signoff run
make layout             # draw div3, sign it off alone, write build/extracted/div3.spice
```

`signoff` (the project's sign-off command, on this machine's PATH; `signoff help`) is a tool the
project needs: `make check` draws div3 (layout/div3.py, with KLayout's Python module, $PYTHON_EXE)
and ends with `signoff run` on signoff/fumarole.toml with signoff/div3.toml's run beside it,
whose report is printed after the IP's; their last lines are the verdicts. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed stands on the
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

One ngspice thread a run. The host of this session is an AMD EPYC at 2.45 GHz (8 cores under KVM);
the earlier sessions' was an Intel Xeon at 2.0 GHz, and the architecture saw the same whole run
take 1.9 times as long on a 2.0 GHz host as on a 2.6 GHz one.

- **A whole run**: the CI rehearsal of dfb4863 (`.ci/run` under `/usr/bin/time -v` on a clean
  clone, empty HOME, PATH=/usr/local/bin:/usr/bin:/bin, nothing else running) took 4,703 s (78.4
  minutes) of wall time, installs and pytest included, and 31,338 CPU seconds (8.70 core-hours).
  signoff/fumarole.toml's benches took 71 minutes and its three faults 427 s; signoff/div3.toml
  ran beside them and ended 17 minutes in. The CI rehearsal of 8e41a6b took 6,176 s (102.9
  minutes) and 28,191 CPU seconds (7.83 core-hours), and CI's own run of e0766b3 was stopped at
  120 minutes in the faults check. Against the budget of 48 minutes on a 2.6 GHz host (about 51 on
  this one by clock) and 5 core-hours, the run still misses both (pending `run-time`). The CI
  rehearsal of 5e028f2, before the drawn divide-by-3, took 48.5 minutes and 5.33 core-hours.
- **Slots**: `make signoff` gives signoff four slots a core, so that the 120 duty samples, which
  stand before the loop bench in the rows' order, pass beside the 16 long runs ahead of them. The
  loop bench started 10 minutes into signoff (33 with two slots a core). The sharing costs CPU
  time, since each run gets a quarter of a core or less while the slots are full, and it stretches
  the long benches' wall (the cycles bench at ss took 58 minutes), so their time-outs were raised
  after that run (doc/notes/ci-order.md).
- **The critical path is the loop bench**: its start took 8.7 minutes of wall (15.2 CPU minutes,
  its independent runs three at a time) and its closed run about 52 minutes (52.3 CPU), and every
  other bench had ended two minutes before it. Its whole-IP decks left KLU, which needed 9.4
  Newton iterations a point on the IP with the drawn divide-by-3's extraction against the default
  solver's 4.2: at tt the bench took 82.2 CPU minutes at e0766b3 and 60.1 after, beside other
  runs, with lock_freq 8.13 and 8.34 ppm, the excursion 4.73 and 4.82 ps and power 45.650 mW in
  both (doc/notes/loop-runtime.md, loop-klu.md). KLU with a 2 ps first step cost 0.81 of the
  default solver on a 30 ns cut of the closed deck and has not been through a whole run.
- **The duty bench** holds the thermal nodes with sources that stop after time zero in place of
  .ic: 1,652 CPU seconds for its 120 samples on f05528b against 3,146 in the CI rehearsal of
  b1904a0, every figure within 0.0001 % (pending `duty-cost`, Divide-by-3, "Duty bench").
- **The model bench** runs its independent runs three at a time: 5.5 to 6.9 minutes of wall at
  tt, ss and ff against 12.2 to 12.5, every printed figure identical (doc/model.md). The model's
  fault reruns it at three corners, so the faults check fell from 693 s to 427 s.
- **The phase_step bench** fits only what its model side steps: `signoff sim ... phase_step
  --corner tt` took 19.3 CPU minutes on ce11c53 and 15.7 on 26dcd0f (doc/phase_step.md).
- **Not run this stage**: a 2.0 GHz or 2.6 GHz host, and a whole run after the time-outs were raised.

## What was run and what was not

- Run through signoff: `.ci/run` on a clean clone of b1904a0, every bench at its corners, both
  configurations and the faults, with the figures above. Its two failures (the outbuf bench's /6
  start and the vco bench's bias point, both at ff) were mended in 2ff30f3 and 445a501, and those
  benches ran again through `signoff sim` (outbuf at tt, ss and ff, vco at ff). `.ci/run` on a
  clean clone of 8e41a6b then ran every bench, both configurations and the faults, exit 0; every
  failed item of that run stands on the pending list. So did `.ci/run` on a clean clone of
  dfb4863, with the run-time changes; the commits after it change only time-outs and text.
- Before it, each part ran its own benches through `signoff sim` on its own branch: the
  oscillator at every corner and temperature and at 27 °C (doc/vco.md), the duty bench on the
  schematic at every corner and on two drawings at ss 125 °C (doc/div3.md), `signoff run
  signoff/div3.toml` on each drawing, the loop bench at tt on the amplitude-rest start
  (doc/notes/loop-start.md) and the phase_step and model benches for their run time (README, Run
  time).
- Run by hand: the duty bench's copies with parts of the buffer's mismatch switched off
  (doc/notes/div3-duty-extraction.md), the pump's hold leakage at 125 °C (doc/cp.md), the pfd+cp
  steps of doc/notes/pfd-gain.md and pfd-static-offset.md, the oscillator's attempts of
  doc/notes/vco-pair-vce.md and vco-set-point.md, the amplitude loop's settling after en (make
  vco-amp, doc/vco.md), the offset decks of doc/notes/loop-rest-offset.md, the count gate's freeze
  and the vctrl test point (make count-gate, make vctrl-mon), the logic's slips on scratch copies
  (doc/logic.md), and each cell's own benches of the first stage (doc/notes/).
- Not run: the transistor loop at ss and ff beyond the cycles bench's ten cycles; mismatch of any
  cell but div3, outbuf and the buffer's copy in the duty bench; the dividers' and output path's
  phase noise (allocations in the jitter budget); the standby bench; the crossings of the
  specification's ranges (pending `crossings`); the model's cases with the reference removed and
  with drift (design review R6, R9). div3 is the one drawn cell; every other schematic carries
  estimated wire capacitance, written as such.
- Seen and not traced: the benches' lock voltages for band 6 at tt differ by up to 0.15 V (the
  loop bench's own runs 0.69 V, the cycles bench 0.61 V, the pfdcp, spur and settle benches'
  oscillator runs 0.54 V), each from its own short oscillator runs, which start the amplitude
  loop at different rests (pending `vco-short-runs`).
- Design failures met on the way, each with its cause and fix: doc/notes/. Open ones stand in
  signoff/pending.
