# loop: the whole deck stopped at its first time step

**Seen.** The first whole-loop deck (benches/loop.sp with every cell, tt) stopped at the
transient's first point: "Timestep too small; time = 2.5e-14 ... trouble with
xip.xfb.xd1.xqdm1" (cml_div2 #1), after "The temperature limiting function received NaN". It
did so with and without the oscillator's kick, with `.options noopiter`, `gmin=1e-10` or
`rshunt=1e12`, and with self-heating off in every npn13G2 (`selft=0`, then in xd1.xqhm1). Hand
decks at tt.

**Cause, as far as it was traced.** The operating point held the dividers in reset: the
retiming flip-flop has no reset, and the operating point put its q (the dividers' rst) high. A
deck of the oscillator and cml_div2 #1 alone starts with rst high or low; the oscillator with
#1 and #2, or with the whole chain, stops at the first step when rst is high at the operating
point and starts when it is low (the same decks, rst 0 or 1.2 V). The chain's own hand bench had
found the same (doc/notes/fbdiv-reset-convergence.md). Why the reset state defeats the first
Newton step inside the VBIC model was not traced.

**Fix (in the deck).** The loop deck starts with the dividers out of reset: `.ic` on retime's
slave node (q = 0) and divrst low; divrst rises at 0.5 ns, so retime resets the chain at the
first reference edge (2 ns), and releases it at the next edge after trel (6 ns). The deck then
runs (tt). A cell-level fix, so that any deck may start in reset, is still open: it belongs to
cml_div2's reset branch (pending row `loop-start-reset` until it is made).

**Seen again, after the fix.** With the loop deck's time step changed (doc/notes/loop-runtime.md)
the first step failed again in three of five starts, each somewhere else: with a first step of
5 ps (xip.xbias.xq1) and 4 ps (node xip.icp_ref) in run 1; with a first step of 2.5 ps and a
5 ps maximum, in run 2 (node xip.icp_ref), whose only change from run 1 is the lock voltage on
vctrl. Hand copies of that run 2 start (hand decks, tt, 1 ns) stopped as well with
`itl4=100`, without the .ic on retime, with vctrl held by a source that lets go at 10-30 ps in
place of its .ic, and with self-heating off in every npn13G2 (which ends the model's NaN message
but not the failure). The run at a first step of 2.5 ps and a 4 ps maximum started in all three
of its runs, and it is the committed deck. The cause is open (pending row `loop-start-reset`):
the operating point is reached only by gmin stepping, with singular-matrix warnings at
xip.xbias.vcn and inside div3, so the first places to look are the bias cell's cascode nodes and
div3's NOR when their operating point is ill-defined.

# loop: the amplitude loop started away from its rest in the IP (design review D15)

**Seen.** The loop and cycles decks started the amplitude loop's output (xip.xvco.oo) at the rest
that the vco bench's own deck finds. In the loop bench's closed run at tt (the CI rehearsal of
5e028f2) the buffer's swing fell from 0.80 to 0.73 Vppd in the first 45 ns, vctrl walked from
0.728 to 0.721 V and the phase error went from −2.6 ps to −10.9 ps at 178 ns and back to −3.2 ps.
lock_freq read 1.08 ppm only because the phase came back near where it started.

**Cause.** The vco bench's deck loads the buffer with the dividers' input pairs alone and holds
vbn_cml at the bias cell's operating point. In the IP the buffer drives its real loads and vbn
comes from the live bias cell, so the amplitude loop rests elsewhere. At tt the detector's mean
error (v(xip.xvco.vpd) − v(xip.xvco.er), 8–16 ns) in the whole IP read +11.0 mV with oo at the vco
bench's rest (1.0653 V) and −11.2 mV 40 mV above it.

**Fix.** Both benches find oo's rest in the whole IP before anything else. Two short open runs
(16.5 ns) give a secant on the detector's error, and the open run that the bench needs anyway
starts at the secant's point. It is run again from the next point if its own error is above 1 mV
(benches/loop.py, `amplitude_rest`). The loop bench then takes the lock voltage from run 1's own
frequency at that rest, with the pump's enable step, and the closed run starts at both. The
bench prints the phase error's largest excursion after the close from its mean over the last
100 ns (loop.phase_excursion_ps, row lock_excursion, goal 3 ps).

**First run (f453ac8).** `signoff sim signoff/fumarole.toml loop --corner tt` at f453ac8:

| figure | value |
|---|---|
| oo's rest, IP / vco bench | 1.0851 / 1.0653 V (3 runs, run 1's error +0.05 mV) |
| run 1 | 8.00146 GHz at 0.72910 V (182.5 ppm fast), kick gain 199.8 MHz/V, pump step +9.9 ppm |
| start | vlock 0.72139 V (0.72852 by the oscillator runs), shift 55.68 ps (offset deck +0.78 ps) |
| swing, closed run | 0.736 Vppd over 18–38 ns, 0.730–0.733 after |
| detector error, closed run | −0.06 mV over 8–16 ns, +0.60 mV over the last 100 ns |
| vctrl | 721.4 mV at the close, 723.2 mV from 350 ns |
| phase error | 0.5 ps (18–38 ns), 6.7 ps (250–270 ns), 5.4 ps (483–523 ns) |
| lock_freq, lock_phase, excursion | 9.54 ppm, 0.63 ps, 5.72 ps |
| power | 45.06 mW |
| CPU | 6.6 minutes for the start, 29.7 for the closed run |

The amplitude start is mended, but the phase now walks 5.4 ps over the window, and lock_freq reads
that walk. Read from the record at a fixed vctrl (frequency less the gain times vctrl's change),
the oscillator ran 31 ppm slow in the first 25 ns after the close and 37–49 ppm slow from then on,
with no slow drift. A copy of run 2's deck at 0.72139 V (hand run, tt, f453ac8's files, 2.0 CPU
minutes) read 7.99980 GHz at a mean vctrl of 0.72198 V, 25 ppm slow, with the detector's error at
−0.04 mV. The secant of runs 1 and 2 is 233 MHz/V against the kick's 199.8. The kick reads the gain
above run 1, 24 mV up, and before the amplitude loop follows the new vctrl, so it missed the slope
down to the lock voltage by 15%, most of the 40 ppm.

A fit of the phase error after the close to a second-order loop (natural frequency 0.75–0.90 MHz,
damping 0.8–1.0, about the phase_step bench's figures at tt) with a static offset, a phase step
and a frequency step leaves 0.12–0.14 ps rms. It puts the IP's own static offset at 2.0–3.6 ps,
the start 2.3–4.3 ps from it, and the frequency step at 42–57 ppm. The offset deck holds no
oscillator, so its zero (+0.78 ps) is not the IP's own (doc/notes/loop-rest-offset.md).

**Second fix.** Run 2 is run every time at run 1's lock voltage (it ran only where run 1 missed
by over 200 ppm), and the secant of the two sets the lock voltage. It costs one 16.5 ns run.

**Run of a904910.** `/usr/bin/time -v signoff sim signoff/fumarole.toml loop --corner tt --out
build/signoff/loop_tt` at a904910, alone on the host (AMD EPYC, 2.45 GHz):

| figure | value |
|---|---|
| oo's rest, IP / vco bench | 1.0851 / 1.0653 V (3 runs: +11.0 mV, −11.2 mV, then run 1 at +0.05 mV) |
| run 1 | 8.00146 GHz at 0.72910 V (182.5 ppm fast), kick gain 199.8 MHz/V, pump step +9.9 ppm |
| run 2 | 7.99980 GHz at 0.72198 V (25 ppm slow), detector error −0.04 mV, secant gain 233.2 MHz/V |
| start | vlock 0.72250 V, oo 1.08514 V, shift 55.26 ps (offset deck +0.78 ps) |
| detector error, closed run | −0.04 mV over 8–16 ns, +0.60 mV over the last 100 ns |
| swing, closed run | 0.736 Vppd over 18–38 ns, 0.731–0.733 after |
| vctrl | 722.6 mV over 18–38 ns, 721.8 mV at 60 ns, 723.3 mV from 450 ns |
| phase error | 0.1 ps (18–38 ns), 2.7 ps (100–120 ns), 4.6 ps (250–270 ns), 4.3 ps (483–523 ns) |
| lock_freq, lock_phase, phase offset | 8.04 ppm, 0.23 ps, 4.34 ps |
| excursion | 4.62 ps (the first edge after the close, −0.28 ps, against the final mean) |
| power | 45.06 mW |
| CPU | 8.5 minutes for the start, 31.7 for the closed run, 40.3 in all by `time` (37:46 of wall) |

The oscillator now starts on frequency: over the first 25 ns after the close it reads within
1 ppm of 8.0 GHz at the start's vctrl. From 45 ns on it runs 14–25 ppm slower than that at a
fixed vctrl, while the swing falls by 0.4% and the detector's error rises by 0.6 mV. The same fit
as above puts the IP's static offset at 2.3–3.4 ps, the start 3.1–4.4 ps from it, and the
frequency step at 12–26 ppm. Most of the excursion and of lock_freq is now the start's phase:
the reference's shift comes from the offset deck, whose zero (+0.78 ps) is not the IP's own, and
the phase walks from it to the IP's rest within the frequency window. lock_freq (10 ppm) is met
with 2 ppm to spare, its 3 ppm goal and the excursion's 3 ps are not (signoff/pending).

**Still open.** The IP's own static phase offset as the start's phase (a short deck that reads
the pump's net charge against skew with the oscillator running, in place of the offset deck),
and the 14–25 ppm the oscillator loses after the close. The start costs 3.2 CPU minutes more
than before (two short runs and run 2); the closed run took 31.7 minutes here against 28.4 in the
CI rehearsal of 5e028f2 and 29.7 in the run of f453ac8, the same deck on the same host. The
bench's 40.3 minutes scale by clock to about 38 on a 2.6 GHz host, against 35.

The cycles bench at f453ac8 (its code unchanged in a904910) found its own rest the same way
(1.0839 V, three runs, doc/cycles.md).
