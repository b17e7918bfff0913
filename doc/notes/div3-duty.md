# div3: duty cycle of the 50% divide-by-3

Hand bench (not the signoff bench; decks in the designer's run folder): cells/div3.sp driven by
ideal differential sines at vcc − 1.0 V, loaded by two unit CML input pairs, vbn_cml ideal (tt
0.94 V; ss 0.8606 V and ff 0.9914 V, each the value that gives 300 mV across a unit load in a DC
run at that corner). Duty from interpolated differential zero crossings over 21 output cycles after
3 ns; 1 ps steps. Nominal models, no mismatch, except where said.

## Failure 1: separate delay latch, unequal loads (tt 49.2%)

First cut: a fifth latch, clocked opposite to A's slave, delayed QA; its output drove only the OR.
tt, 8 GHz, 300 mVppd: 49.21%. Cause: slave A also drives the NOR and master B, so QA crossed 2.8 ps
later than the delay latch. Fix: master B is already a latch clocked on the opposite edge with
D = QA, so it serves as the delay latch (one latch fewer).

## Failure 2: single-ended OR against a reference (49.3–50.4%, 51.9% with a dummy)

The OR was an emitter-coupled gate (QA, mb against vref at mid-swing). Without a dummy: 49.27–50.42%
over tt/ss/ff, 7.84–8.16 GHz, 300/600 mVppd. With a dummy gate on mb to mirror the NOR on QA:
50.40% tt, 50.00% ff, 51.94% ss. Cause: the OR rises on an input rising and falls on an input
falling, and its common emitter node follows a rising input at once but falls only at the tail's
slew; single-ended crossings then differ from differential ones by 1–6 ps, most at ss (125 °C).
Trim capacitors only moved the whole spread. Fix: a differential OR (div3_or): pairs on QA and mb
and a unit of offset current summed on half-unit loads, out = sign(a + d + 1); the output crosses
zero exactly where QA or mb does.

## Result

Untrimmed differential OR: 49.78% tt, 49.80% ss, 49.82% ff (8 GHz, 300 mVppd): QA is about 1 ps
late from the NOR's input device on qa_p. The smallest cap_cmim (1.14 × 1.14 µm) on each side of mb
evens it: 49.98–50.00% tt, 50.03–50.06% ss, 49.99–50.01% ff over 7.84, 8.0, 8.16 GHz and 300,
600 mVppd. Through outbuf (/3 selected, 150 fF per side, tt 8 GHz): 50.05% at the buffer's output.

Cost: the OR takes 3 units instead of 1; the cell draws 4.91 mA at tt (4.49 ss, 5.39 ff).
The output has three levels (−150 mV low; +150 and +450 mV high), common mode vcc − 1.06 V at tt.

Mismatch is the open part: doc/notes/div3-mismatch.md.
