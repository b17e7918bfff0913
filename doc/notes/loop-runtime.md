# loop: the transistor loop's run time (design review R7)

**Seen.** The whole-loop deck at tt with a 2.5 ps maximum step (the plan's 50 a cycle) costs about
20 ms a time point on one core: 4699 circuit equations; 3.8 Newton iterations a point. Measured
on 4 and 12 ns hand runs of the deck (`rusage all`): 4 ns, 1647 points, 66 s of
transient with the default solver (load 44.5 s, factor 14.7 s); the same with KLU, 53 s (factor
4.4 s). A profile of the KLU run (perf, 4 ns) put 46% of the time in the PSP model's evaluation
(psp103.osdi) and 9% more in its calls to pow/exp/log: the ~375 MOS transistors of the CMOS cells
(pump, bias, window comparators, TSPC dividers, PFD, retime) cost more than the ~170 HBTs, though
most of them hardly move at 8 GHz. The first `signoff sim ... loop --corner tt` with 0.6 us of
closed loop at 2.5 ps was stopped by its 90-minute limit before the end (runs 1 and 2, 40 ns each,
took 5 and 11 minutes).

**Cause.** The plan (architecture, "Run time") assumed 3–10 ms a point; the PSP model on every
CMOS device makes each Newton iteration about 7 ms here.

**Fix.** The loop deck now runs at a 4 ps maximum step (31 a cycle at 8 GHz), its open-loop runs
1 and 2 are 28 ns each, and it closes the loop for 0.52 us (the rows read the last 0.5 us and
100 ns). Trapezoidal integration slows a simulated oscillator by (w h)^2/12, 0.34% at 4 ps against
0.13% at 2.5 ps; run 1 measures the oscillator at the deck's own step, so the lock voltage it sets
holds that shift, and the locked loop's frequency error does not depend on it. The README's
run-time section gives what that run cost. Still open: fewer MOS in the slow cells, and a
shorter closed-loop window, are the next levers; the plan's 1 us loop and 2.3 us phase-step runs
do not fit CI at this cost (the phase_step bench must be budgeted again with the model).

**Seen again, on a slower machine.** On the machine of the second loop run (Intel Xeon at
2.0 GHz, 8 cores, up to six other ngspice runs beside it) the same deck cost about twice as
much: a 4 ns start at 4 ps took 45.7 s of transient for 1237 points and 5261 Newton
iterations (37 ms a point, 8.7 ms an iteration), and the closed-loop run of 550 ns took
110 minutes (hand run of the loop bench's decks, tt). The loop bench would have overrun its
100-minute limit. Hand runs of the closed-loop deck to 40 ns (30 ns open, 10 ns closed), tt:

| options | points | iterations | transient (s) |
|---|---|---|---|
| 4 ps maximum step | 12,276 | 52,636 | 466 |
| 4 ps, trtol 20 | 10,274 | 45,625 | 407 |
| 4 ps, trtol 20, reltol 2e-3 | 10,271 | 44,551 | 393 |
| 5 ps, trtol 20 | 9,676 | 44,586 | 395 |
| 5 ps, trtol 20, reltol 2e-3 | 8,272 | 38,763 | 333 |

**Fix.** The loop decks take the last row (29% less). Run 1 measures the oscillator with the
same step and options, so the lock voltage holds the integration's larger frequency shift. That
is still about 80 minutes for the bench on this machine: the plan's 50 minutes needs fewer MOS
in the CMOS cells (the pump's 143 first), which comes with the repairs of the next stage.

**Tried: the HBTs without self-heating.** Hand runs of the closed deck to 20 ns at tt (the deck of
79e7c9c, the default solver, alone but for other runs on the machine): as committed, 4,155 points,
19,095 Newton iterations, 214.5 s of transient; with selft=0 on every npn13G2, 19,017 iterations and
207.6 s (3% less). The iterations a point (4.6) do not come from the thermal nodes, and the HBTs keep
their self-heating.

**Profile.** perf on the same deck to 9 ns (tt): 34.7% of the samples in psp103.osdi and 13.9% in
libm (pow, log, exp, most of them PSP's), 2% in r3_cmc.osdi (the rppd resistors), 44% in ngspice
itself (the HBTs' VBIC model and the sparse solver; factor and solve are 22% of the transient by
`rusage`). The IP holds 529 MOS: the pump 126, the feedback chain 101 (66 in its three TSPC
stages), the PFD 50, the bias 47, the output buffer 44 and its two select switches 22, ref/4 44
(two TSPC stages), the window comparators 40, the oscillator 24 and retime 20. Halving them would
save about a fifth of the time, short of the plan's 50 minutes (about half of today's cost), so the
row `run-time` stays open with its figures.

**Fewer MOS in the idle CMOS cells.** The IP at dbc7a1e holds 545 MOS by a count of the MOS
instances in top/fumarole.sp's hierarchy (the count above predates the test point and the count
gate). Three changes remove devices that do no work in the IP's use of the cell:

- One reset level shift (cml_rst in top/fbdiv.sp) serves cml_div2 #1 to #4, in place of one in
  every stage. Its devices carry m, so the four stages' 16 MOS and 12 rppd become 4 and 3.
  cml_div2 #5 keeps its own (doc/notes/fbdiv-shared-reset-shift.md).
- outbuf's four select switches and the /6 divider's switch take outbuf_sel, which has no
  inhibit input, so the three MOS that held it off in each of them go (15 MOS). div3's switch
  keeps outbuf_sw.
- ref/4 and the count stages fbh and fbq take tspc_div2q, which has no qb inverter (8 MOS).

That leaves 510. A fourth change, vwin's hi output without its two squaring inverters (4 MOS),
was reverted (doc/notes/vwin-output-inverters.md).

Each ratio below compares the closed deck of benches/loop.sp at tt (the cells, top levels and
loop.sp of each commit, tshift at the deck's tshift0, the loop's own options, run to 27 ns at the
5 ps maximum step) with the same deck of the commit before, as whole ngspice processes on one
core, the two decks in turn, two runs each, on this machine beside other workers' runs. Every
deck took 5,598 time points (25,791 to 25,868 Newton iterations), so a ratio of process times is
a ratio a point. The median of the two pairs is given, and their range in brackets.

| change | MOS removed | ratio a point | decks compared |
|---|---|---|---|
| shared reset shift | 12 | 0.950 (0.905–0.995) | a11f04f against dbc7a1e |
| outbuf_sel | 15 | 0.889 (0.701–1.077), not resolved | 4a37ecd against a11f04f |
| tspc_div2q | 8 | 0.989 (0.945–1.033), not resolved | f809876 against 4a37ecd |
| all three | 35 | 0.902 (0.873–0.932) | 16bb796 against dbc7a1e |

At about 0.11% a MOS, 35 MOS predict about ×0.96. The two pairs of a row differ by up to 38%,
because the host's speed moved while other runs came and went, so a change of 1–2% is not
resolved by two pairs, and the rows of the single changes do not multiply to the last row. The
last row, with all 35 MOS, is the figure to quote: ×0.87–0.93 a point on this host. The base deck took 298 to 349 s of one core for the 27 ns
(53 to 62 ms a point); fb's first edge after 11 ns is at 11.42698 ns on dbc7a1e and 11.42703 ns
on 16bb796.

**On the drawn divide-by-3 (e0766b3).** In the CI rehearsal of b1904a0 the loop bench took 71.6
CPU minutes (17.7 for the start, 53.9 for the closed run) against 40.3 at a904910, and its closed
run held CI's critical path for about 51 minutes of wall. The closed deck of e0766b3 at tt, cut
to 27 ns as above (band 6, vlock 0.6887 V, oo 1.063 V, tshift 55 ps), was run with one setting
changed at a time, as whole ngspice processes on one core beside other runs:

| closed deck, 27 ns | points | iterations | CPU, ratio to the bench's deck | frequency over 14-26 ns (GHz) |
|---|---|---|---|---|
| as the bench wrote it (KLU, 5 ps) | 5,613 | 52,873 | 1 | 8.00153 |
| default solver | 5,601 | 23,708 | 0.572 (0.471-0.673), two pairs in turn | 8.00152 |
| 6.25 ps maximum step, 20 a cycle | 4,575 | 51,127 | 0.94, one run of each | 7.97823 |

The same pairs on the rest search's short deck (16.5 ns open, the bench's own deck) gave 0.582
(0.504-0.660) for the default solver. The note on the whole-loop decks' solver ("Back to the
default solver, on the drawn divide-by-3") shows where KLU's extra iterations come from: the
same deck with the schematic divide-by-3, and with the buffer's split tails, took 24,390 under
KLU. The drawn divide-by-3's extraction under KLU is the rise from 40 to 72 CPU minutes.

The larger step is not taken. It saves 6% of the process, the trapezoidal slowing grows from
0.5% to 0.8% (the 27 ns deck reads 2,900 ppm slower), and at 6.25 ps run 1 stopped at the
dividers' release until XQr in the bias cell ran without self-heating, which that replica tail
keeps (pending row loop-start-reset). Fewer saved vectors were not tried, since the closed
deck saves 24 vectors and the solver's load is 84% of its transient.

**The start.** The oscillator runs of each lock pair now run at once, and the rest search's first
short deck runs beside both of its possible second ones (oo 0.04 V up and down), so one short run
is thrown away. The offset deck then runs beside run 1, which is longer, so no more than three
runs go at once. This changes no deck and no point of the search.

**Whole runs.** `/usr/bin/time -v signoff sim signoff/fumarole.toml loop --corner tt --out
build/signoff/loop_tt` at e0766b3 (before) and with `--out build/signoff/loop_tt_after` at
19dbf9e (after), on this host (AMD EPYC, 2.45 GHz). The after run started 20 minutes into the
before run, and the two overlapped for most of their hour beside other workers' runs. The after
run was held to two processors by `taskset -c 1,2`, so that the two runs together used no more
than three, and its start ran three decks on two processors:

| figure | e0766b3 | 19dbf9e |
|---|---|---|
| wall of the bench (min) | 78.97 | 55.02 |
| CPU of the bench by `time` (min) | 82.20 | 60.12 |
| wall of the start, to the closed deck (min) | 15.2 | 8.0 |
| wall of the closed run (min) | 63.7 | 46.9 |
| cpu_start_min | 18.50 | 13.36 |
| cpu_closed_min | 63.51 | 46.62 |
| power_mw | 45.6498 | 45.6497 |
| freq_err_ppm (lock_freq) | 8.134 | 8.336 |
| phase_pp_ps (lock_phase) | 0.423 | 0.362 |
| phase_offset_ps | 3.992 | 4.048 |
| phase_excursion_ps (lock_excursion) | 4.728 | 4.818 |
| lock_time_ns | 0 | 0 |
| spur_dbc | -86.049 | -86.049 |
| ripple_mv | 0.1121 | 0.1128 |
| vlock_v | 0.68225 | 0.68236 |
| ref_shift_ps | 54.821 | 54.874 |
| pump_on_ppm | 9.82 | 8.39 |
| run1_miss_ppm, run2_miss_ppm | 188.75, -17.50 | 186.25, -13.75 |
| oo_rest_v, rest_runs | 1.0837, 3 | 1.0837, 3 |
| amp_error_first_mv, amp_error_late_mv | -0.055, 1.089 | -0.057, 1.090 |

lock_freq moves by 2.5% and the excursion by 1.9%, within a tenth of their figures, and power by
0.0002%. The start's saving comes from both changes, which were not run apart. The closed run's
CPU ratio (0.73) is above the cut deck's 0.57. The cut deck is mostly the open loop's first
18 ns, and the two closed runs shared the host with each other and with other workers' runs; which
of the two sets the difference was not traced (the decks printed no iteration counts). Not run: a 2.6 GHz host, the bench alone, and the cycles
bench, whose whole-IP decks still take KLU.
