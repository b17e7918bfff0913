# fumarole-clock

fumarole-clock is an integer-N LC clock synthesizer IP on IHP SG13G2 for the ADC of a radar
receiver. It multiplies a 245–255 MHz reference by 32 to 7.84–8.16 GHz with an npn13G2 LC
oscillator (4-bit cap_cmim bank, MOS varactor), a tri-state PFD, a current-steering charge pump
with a replica amplifier and a passive second-order filter, and gives the ADC one half, one third
(a 50% HBT CML divide-by-3) or one sixth of that rate through one CML output buffer. HBT and CML
circuits run from 2.5 V, CMOS from 1.2 V. In this first issue every analog block is a
first-cut transistor cell and the whole loop locks at the typical corner; the logic, the fitted
model, the corners of the loop, the drawn divide-by-3 and the flow come in the next issues
(signoff/pending lists each).

## Block diagram

```
ref ─┬─► tspc_div2 ► tspc_div2 ─► clk_q (ref/4) ──────────────► logic (next issue)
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
     └── fb (250 MHz) ◄─ tspc_div2 ◄─ cml2cmos
                          fb ─► tspc_div2 ► tspc_div2 ─► fbh, fbq (fb/2, fb/4: the count's bits)
bias: beta multiplier + HBT Vbe/ΔVbe reference ─► vbn_cml (replica swing), icp_ref = Vref/R,
      vset, vlo, vhi
```

Cells (one subcircuit a file, every size with its reason): `cells/`. Levels the benches include:
`top/coil.sp` (the coil's pi model), `top/fbdiv.sp` (the feedback chain), `top/fumarole.sp` (the
analog core; the logic will wrap it). The contract between cells (levels, the CML unit, bias
currents): `doc/interfaces.md`.

## Results

Figures from the runs named. "CI run" is `.ci/run` (`make check`, whose last step is `signoff run
signoff/fumarole.toml`) on a clean clone of commit 3d24f94 with an empty HOME, 2026-12-20: every
figure below marked so comes from its report (build/signoff/fumarole/report.json there). The same
loop deck run by `signoff sim signoff/fumarole.toml loop --corner tt` gave the same loop figures
to the last digit. The vco bench runs at tt, ss and ff, each at −40 and 125 °C (the rows' `at`).

| requirement | row (figure) | limit | result | status |
|---|---|---|---|---|
| 1 band coverage | band_low (vco.f_low_ghz) | ≤ 7.84 GHz | 7.062–7.691 GHz; worst 7.691 at ff −40 °C | met (vco bench, CI run) |
| 1 band coverage | band_high (vco.f_high_ghz) | ≥ 8.16 GHz | 8.307–8.974 GHz; worst 8.307 at ss 125 °C | met (vco bench, CI run) |
| 1 band overlap | band_overlap (vco.overlap_steps) | ≥ 0.333 step | 0.566–0.775; worst 0.566 at ss −40 °C | met (vco bench, CI run) |
| margin | vco_swing (vco.swing_mvppd) | ≥ 400 mVppd | 456–925; worst 456 at ss 125 °C | met (vco bench, CI run) |
| lock at tt | lock_phase (loop.phase_pp_ps) | ≤ 10 ps | 3.15 ps over the last 100 ns | met (loop bench, tt, CI run) |
| lock at tt | lock_freq (loop.freq_err_ppm) | ≤ 10 ppm | 79.8 ppm over the last 0.5 µs (−7 ppm over the last 100 ns) | **not met**: the loop settles from its in-step start to its own static offset (−37.6 ps) during the window (loop bench, tt, CI run; signoff/pending) |
| 7 power | power (loop.power_mw) | ≤ 90 mW | 60.4 mW: vco 18.4, feedback chain (cml_div2 #1–#4, cml2cmos, 3 tspc) 16.9, div3 13.0, outbuf 5.2, cml_div2 #5 (/6) 5.2, bias 1.07, cp 0.51, pfd 0.12, ref/4 0.013, vwin 0.011, retime 0.005 | met (loop bench, tt, CI run; /6 divider not gated yet) |
| 2 | bandwidth, phase_margin | 1.5–3 MHz, ≥ 50° | not built (model). Design: 1.89 MHz, 61.8° from the start values with the measured Kvco 205 MHz/V (model/loop_design.py); the PFD's gain near zero error is about 1.6× nominal (pump hand bench), which moves it up | pending |
| 3 | jitter | ≤ 1.2 ps at ss | not built (noise budget) | pending |
| 4 | ref_spur | ≤ −42 dBc | spur bench not built; the loop bench's own estimate from vctrl's ripple (0.115 mV at fref) and 205 MHz/V: −86.5 dBc | pending |
| 5 | duty3 | 50 ± 1.5 % | duty bench not built; div3 hand benches: 49.98–50.06 % at tt/ss/ff without mismatch, σ 0.47/0.73/0.27 % with the kit's mismatch models (worst ss sample 48.07 %): at risk | pending |
| 6, 8, 9 | relock, standby_power, model_agreement | | not built (model, standby bench, phase_step bench) | pending |
| margins | divider_range, out_swing | ≥ 9 GHz, ≥ 400 mVppd | benches not built; hand benches: the chain divides by 32 up to 16 GHz at tt and 13 GHz at ss (the highest run); outbuf 514–584 mVppd into 150 fF at tt/ss/ff | pending |
| logic | logic_bench, flow_* | | not built | pending |

The project's own figures: Kvco 192–217 MHz/V at 8.0 GHz over the corners and temperatures
(205 MHz/V at tt 27 °C, hand run of the vco bench); the largest band step 0.375–0.544 V of vctrl
(worst ff 125 °C) against the vwin window of 0.62 V (design review case 3); drift −11 to −26 ppm/K;
10·Icp·R_filter 1.259–1.304 V over every corner and −40…125 °C (bias hand sweeps). The loop's
lock voltage at 8.0 GHz, code 6, tt: 0.487 V at the deck's 4 ps step (0.426 V in the vco bench at
2.5 ps: the integration's frequency shift, doc/notes/loop-runtime.md).

Plots: doc/plots/vco_tuning_tt.png (tuning curves, vco bench by hand at tt 27 °C, before the
bench's final corner runs), doc/plots/lock_tt.png (vctrl and the phase error of the loop bench's
run 3 at tt, drawn by doc/plots/plot_lock.py).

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
`make model`, `make noise`, `make layout` and `make datasheet` stop with a message naming the
pending rows, since those parts are not built yet.

## Run time (design review R7)

Measured on this machine (8 cores), runs named:

- **The whole transistor loop costs about 20 ms a time point** on one core at a 2.5 ps maximum
  step: 4699 circuit equations, 3.8 Newton iterations a point, 46% of the time in the PSP model of
  the ~375 MOS transistors (hand runs of the loop deck, 4 and 12 ns, `rusage all` and perf;
  doc/notes/loop-runtime.md). The plan's estimate was 3–10 ms. At 400,000 points a microsecond the
  plan's 1 µs loop run would take over two hours; the first `signoff sim ... loop --corner tt`
  (0.6 µs closed at 2.5 ps) was stopped by its 90-minute limit.
- **Re-budget.** The loop deck now takes at most 4 ps (31 points a cycle), two 28 ns open-loop
  runs and 0.52 µs of closed loop: 62 minutes of one core for the whole bench at tt (150,497 time
  points in the closed-loop run, about 22 ms a point; `signoff sim signoff/fumarole.toml loop --corner tt`).
- **A whole `signoff run`**: the CI run above took 61 min 53 s of wall time (184 min of CPU) for
  all of .ci/run on 8 cores; signoff's spec check 3706 s. The vco bench runs its six
  corner-temperature points side by side, about 21.5 minutes each; the loop bench (62 minutes)
  is the long pole. That CI run's verdict was SIGNOFF FAIL on one item, lock_freq, which was not
  on the pending list of that commit; the next commit lists it with its figure, and nothing else
  changed in the benches or cells, so the same run's verdict is SIGNOFF OPEN there (not re-run
  in full: a run takes an hour).
- **Does the plan hold?** No, not as written: its 1 µs loop and its phase_step run of 0.3 + 2 µs
  at 50 points a cycle do not fit 100 minutes at this cost. The loop fits as re-budgeted above;
  the phase_step bench (next issue) must be budgeted again: fewer MOS in the slow cells, the
  output path out of the loop, and a shorter step response are the levers.

## What was run and what was not

- Run through signoff: the vco bench at tt, ss and ff, each at −40 and 125 °C (every band code at
  vctrl 0.25, 0.60 and 0.95 V, with the real cml_div2 and div3 loads and the bias cell's vbn_cml);
  the loop bench at tt; `signoff run` as a whole in CI.
- Run by hand (figures in each cell's header comments and in doc/notes/, with the deck and corner
  named): each cell's own benches at tt, ss and ff (bias also over −40…125 °C; div3 with the kit's
  mismatch models, 20–30 samples at tt, ss, ff; cp's hold leakage at 125 °C), the feedback chain at
  8 and 9 GHz, the behavioural loop and its swaps (doc/notes/loop-swaps.md).
- Not run: the transistor loop at ss and ff (the next issue runs the other corners through the
  model and the phase_step bench); mismatch of any cell but div3; phase noise; the output buffer's
  swing through signoff (out_swing is pending); the divider's fmax through signoff
  (divider_range is pending); the standby bench. No cell is drawn; every schematic carries
  estimated wire capacitance, written as such.
- Design failures met on the way, each with its cause and fix: doc/notes/. Open ones stand in
  signoff/pending (`loop-start-reset`, and the rows not met or not built).
