# loop: where the closed loop comes to rest

**Seen.** In the CI rehearsal of 25a8658 (loop bench, tt) the offset deck gave -0.72 ps at the
lock voltage, the closed run started there (the stated start missed it by 0.012 ps), and the loop
came to rest at +4.04 ps. Its drift towards that point over the last 0.5 us reads as 9.07 ppm of
lock_freq against the limit of 10, where the same bench read 5.54 ppm before the PFD's repair
(design review L3) and the count gate.

**First guess.** The offset deck drives fb through the feedback chain's last stages from an
ideal CML clock, while in the loop fb comes from the oscillator through the whole chain; the
repaired PFD's lower gain near zero error makes the rest point more sensitive to any difference
in fb's edge between the two. The decks below do not bear this out.

**Cheap decks first.** Copies of the offset deck of the loop bench's run at tt on branch wt/loop at
7942718 (at 0.5762 V), each changed in one way, read by the
offset deck's own fit:

| offset deck | offset (ps) | gain ratio | far slope (uA) |
|---|---|---|---|
| as the bench runs it (10 ps step, default tolerances) | -0.612 | 1.140 | 196.0 |
| the loop deck's options and 5 ps step, KLU | -0.318 | 1.134 | 196.0 |
| the live bias cell in place of the fixed icp_ref and iamp_ref | -0.603 | 1.139 | 196.1 |
| lpf in place of the held vctrl, current read in series | +0.354 | 2.954 | 330.2 |

None moves the zero by more than 1 ps. With the filter in place the charge per cycle no longer
reads as the pump's alone (its far slope is 330 uA against 196), so that row bounds the shift
only roughly.

**The oscillator on vctrl.** The vco bench's deck (code 6, the loop's 5 ps step) with vctrl held at
0.5714 V by a source puts 0.24 uA into vctrl over 80 whole cycles from 8 ns and 0.27 uA over 40
from 14 ns, against about 5e-14 A at its operating point, so the varactors rectify part of the
tank's swing. That current is about what 4.7 ps of offset carries at the pump's slope near zero
(223 uA, so 0.26 uA), but of the other sign: it would move the rest towards fb leading, not
lagging.

**The whole IP with vctrl held.** The closed deck with an ideal source on vctrl at the lock
voltage (0.5714 V), the pump on from 18 ns and the reference moved 8 ps earlier at 61 ns (hand
deck, tt, 101 ns, 14.4 minutes): the net charge per cycle against the phase error crosses zero
at about -6.1 ps by a line through the two segments (1.4 fC at 4.9 ps, 3.2 fC at 18.6 ps), so
the oscillator's current does move the static zero towards fb leading. In the same deck fb's
period grew from 4000.31-4000.33 ps (11-19 ns, pump held) to 4000.55-4000.66 ps once the pump was
enabled, at a held vctrl.

**Run 1 with the pump on.** Run 1 of that same run, run again by hand with a third window:
from 26.5 ns the pump is on and the PFD's ref input is fb itself, so the pump has no phase error
to act on, and the frequency and the mean of vctrl are read over 64 cycles from 28 ns. At the
same vctrl the pump's enable moves the oscillator by -57 kHz (-7.1 ppm), far less than with vctrl
held by a source. The same run shows a larger error: the mean of vctrl over run 1's first window
(8-16 ns) is 0.57741 V, not the 0.57621 V that the deck sets as its .ic, and it was still moving
10 ns after the kick (vb 0.60086 V over 18-26 ns, 0.60330 V over 28-36 ns).

**Part of the cause.** The lock voltage was set from the frequency of run 1's first window as if vctrl sat at
its .ic there. It sat 1.19 mV higher, so the closed run started 1.47 mV (with the pump's 7 ppm)
below its lock voltage, about 38 ppm slow. C1 takes the missing charge through R (6.4 kohm and
62 pF, about 400 ns), so fb lags while it does, and over the last 0.5 us the loop is still moving
towards its rest: lock_freq reads the drift, and phase_offset_ps the lag. Why vctrl leaves its
.ic in the first nanoseconds (the varactors' charge as the oscillation grows, the kick's split
between C1 and C2 against the varactors' own capacitance) was not traced.

**Fix.** Run 1 reads the mean of vctrl over each window and sets the lock voltage from it, and its
third window measures the pump's enable, which the lock voltage makes up for. At tt that moves
the closed run's start from 0.57135 V to 0.57280 V (run 1 as above). The reference's shift still
comes from the offset deck, which holds no oscillator, so the start is placed about 5 ps from the
whole IP's static zero (the held deck above).

**Not enough.** In the loop bench's run at tt on branch wt/loop at 7942718 (the old start,
0.57135 V) vctrl's mean rose from 571.9 mV (40-80 ns) to 575.1 mV (480-520 ns), and the phase
error from 0.2 ps (20-60 ns) to 6.5 ps (180-220 ns) and back to 3.8 ps (500-540 ns); lock_freq
read 8.96 ppm and phase_offset_ps 4.30. The closed deck started from the new lock voltage
(0.57280 V, same shift, hand deck, tt, 118 ns, 17.5 minutes) still drifts, more slowly: the
phase error went from -1.87 ps (20-40 ns) to 1.48 ps (100-120 ns), against -0.44 to 4.94 ps in
the bench's run over the same spans. The loop's own lock voltage is near 575.1 mV, so the new
start is still 2.3 mV (about 60 ppm) low. Enabling the pump with the pump acting (the held deck,
about 70 ppm) moves the oscillator far more than enabling it with fb as its reference (7 ppm),
so the pump's activity, not its enable, is the next place to look (the bias cell's outputs as it
pulses). lock_freq has not been run from the new start, and the goal of 3 ppm stays open.

**The CI rehearsal of 972015c.** The loop bench started from run 1's measured vctrl with the
pump's step (0.57274 V, shift 46.07 ps from the offset deck's −1.76 ps) and read lock_freq
11.47 ppm, over the row's 10. vctrl rose from 572.7 mV to 576.9 mV by 350 ns and then fell slowly
(576.7 mV at 514 ns), and the phase error went from −3.4 ps (34 ns) to +3.8 ps (260 ns) and back to
+2.5 ps (514 ns); phase_offset_ps read 2.74. Over 34-66 ns the phase moved by only 0.8 ps
(26 ppm) at 572.5 mV, so early in the run the oscillator holds 8.0 GHz near run 1's figure, and
by 300 ns it needs 4 mV more (about 100 ppm slower). The oscillator runs of the same bench
(find_lock, at the loop deck's step) put the lock voltage at 0.57625 V, within 0.5 mV of where
the closed loop came to rest, and the same held in the run on branch wt/loop at 7942718 (find_lock
within 126 ppm of run 1, the closed loop still rising to 575.1 mV). Whether the 100 ppm is the
pump's activity on the bias lines (the held deck above) or the oscillator's own slow settling
was not traced.

**Fix, for now.** The closed run starts at the oscillator runs' lock voltage. The rehearsal's
closed deck, run by hand with its own start figures (tt, 68 minutes each, two at once): from
0.57625 V lock_freq read 7.85 ppm (phase error −9.0 ps at 34 ns rising to −2.1 ps at 514 ns,
phase_offset_ps −3.00), and from run 1's frequency with vctrl at its .ic (0.57127 V) 12.12 ppm.
The row is met from the new start. The goal of 3 ppm is not, because the phase still starts
about 7 ps from where the loop rests.

**The oscillator on a held vctrl.** A loop bench at tt on 165a391 with run 1 and the closed deck
changed (branch wt/loophold at b4ac5d2, not merged) held vctrl and C1 from the first step. Held
through 10 S (0.1 ohm), run 1 read 8.00001 GHz at the oscillator runs' lock voltage (0.57625 V),
1.25 ppm from 8.0 GHz. Its closed run started at 0.57538 V (with the pump's enable step under
that hold, +17.5 ppm) and vctrl fell to 572.7 mV within 100 ns; lock_freq read 15.93 ppm. The
same closed deck with the reference's shift from the offset deck (hand run, 46.21 ps) fell the
same way, the phase error going from -4.8 ps to -7.6 ps and back to -0.4 ps. A stiff hold shorts
the oscillator's ripple on vctrl, which C2 (3.9 pF, about 2.5 ohm at 16 GHz) leaves there in the
loop: held through 10 mS (100 ohm) at the same mean vctrl, run 1 read 8.00088 GHz, 110 ppm
faster, and the pump's enable with fb as its reference moved it by -51 ppm rather than +17.5.

**Two measures that did not work.** The hold's current at zero skew, meant to give the skew at
which the pump cancels what the rest of the IP puts into the filter: the 8 and 16 GHz current into
the hold is about 1.6 mA peak, and its mean over whole fb periods scattered by about 1 uA (20 ps
of skew at the pump's slope) from one period to the next. A delay line (a lossless T element,
4 ns) to run the pump at a chosen skew with fb as the reference: its breakpoints shortened the time
steps and the oscillator read 1500 ppm faster. A delay by fb's slope (v(fb) - dskew ddt(v(fb)))
left the oscillator as it was, and run 1 then read the same frequency at 0 and -4.07 ps of skew.

**The soft hold, closed.** Run 1 at 10 mS set the lock voltage from the frequency with the pump on
at the offset deck's zero (open 109.4 ppm fast, pump -51.3 ppm: 0.57416 V), and the closed deck
held the same way until the loop closed, with the offset deck's shift (46.21 ps). lock_freq read
9.21 ppm (the loop bench on wt/loophold at b4ac5d2, tt, 9.8 CPU minutes for the start and 51.6
for the closed run). The phase error went from -4.0 ps (38 ns) to +1.29 ps (400 ns) and +1.06 ps
(518 ns), and vctrl from 574.1 mV down to 572.9 mV (100 ns) and up to 574.75 mV (518 ns), where
the oscillator read 0.4 to 2.2 ppm from 8.0 GHz over the last 100 ns.

**What every closed run shows.** Early in each closed run the oscillator needs about 572 to
573 mV of vctrl, and 300 to 400 ns later about 574.7 to 575 mV, whatever the start: the runs from
0.57274 V (972015c), 0.57538 V (both shifts) and 0.57416 V all pass through 572.0 to 572.9 mV in
their first 50 to 200 ns, and three of the four rise to 573.9 to 574.95 mV by 518 ns. That is
about 2 mV, or 55 ppm, of the oscillator slowing at a steady vctrl after the loop closes, with a
time constant of 150 to 200 ns. A straight line of frequency against vctrl does not fit
the three runs' windows; a term in the phase error fits them better (5.3 ppm rms against 15.3),
but run 1 reads no such term between 0 and -4 ps. The drift is not traced. Its candidates are
the pump's enable settling through the bias cell (the pump moves the oscillator by 51 ppm in
run 1) and the oscillator's own bias. A start can not land on a rest that moves by 2 mV over
the run, so lock_freq reads the drift: 7.85 ppm from the oscillator runs' lock voltage is the best
of the starts tried, and the bench keeps that start.

**Since.** With the oscillator under its amplitude loop, whose output the closed deck starts at
the rest that the bench's oscillator runs find, and with the scaled chain, the same start (the
oscillator runs' lock voltage and the offset deck's shift) reads 1.08 ppm and 2.94 ps (loop
bench in the CI rehearsal of 5e028f2), within the 3 ppm goal. Which of the two changes removed
the old cell's 2 mV drift was not traced. Those figures were read on a transient: the amplitude loop
started at the vco bench's rest, not the IP's, and the phase came back near its start by chance
(design review D15). With the IP's own amplitude rest and run 2's secant the start is on frequency,
and the phase walks 4.3 ps from the offset deck's zero towards the IP's own static offset, so
lock_freq reads 8.04 ppm (doc/notes/loop-start.md).
