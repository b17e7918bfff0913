# div3: the duty bench's start

The duty bench (section "Duty bench" of the divide-by-3's datasheet) starts every run from an
operating point. Two failures of its first version, and their fixes.

## Failure 1: the pins' duty drifts for tens of ns (0.25%)

The first version measured from 1.5 to 4.5 ns after the operating point. At tt, 125 °C (sample 1,
8.16 GHz, 0.25 ps steps) div3's duty was settled at once (49.270% over 1.5–3 ns, 49.272% over
10–20 ns), but the duty at the pins rose from 48.40% to 48.63% over 20 ns and was still moving.

Cause: self-heating. The kit's npn13G2 has a thermal node (selft=1), and the operating point
leaves each HBT at the temperature rise of the balanced state, where every differential pair
splits its current. Running, the three-level OR output and outbuf's select and driver pairs hold
other mean powers. The thermal nodes then settle with about 11 ns (Nx=1) and 6 ns (Nx=2) at
125 °C, and outbuf's offset follows them. Rises of up to 5.4 K move by up to 1.7 K.

Fix: a heating run first (8.0 GHz, 2/4 ps steps, 3.5 ns). Three means over six input periods each,
from 1.2 ns on, give every thermal node's settled rise as a geometric series. These agreed with
the rises extrapolated at the end of the 20 ns run within 0.03 K. The duty run then holds the
thermal nodes at those rises with .ic for its operating point. The pins then read 48.674% over
1.5–3 ns and 48.676% over 10–20 ns, and every period after the first is within 0.005% of the end.

## Failure 2: operating points that do not converge

At tt 125 °C (sample 1) and in 9 of 20 samples at ss 125 °C the operating point failed with KLU,
and in 3 of those also with the default solver. The VBIC temperature limiter received NaN in
the first Newton steps, and the runs stopped with "Transient op failed". With `rshunt=1e12`, the
thermal nodes of the heating run held at zero by .nodeset for the first steps and a second KLU
start with gmin=1e-10, every ss sample ran, but one at tt 125 °C (sample 11) still failed all three
starts of its heating run, and the samples that fell back to the default solver took up to 75 CPU
seconds. Fix: `rshunt=1e9` (1 GΩ on every node). It starts that sample with KLU at once, and an
ss sample that had needed the default solver ran without a single retry (17 s against 46 s). It
moved the duty by at most 0.0004% at tt 125 °C (sample 1) and 0.003% at ss 125 °C (sample 5), and
gmin=1e-10 by at most 0.0003%.

## Cost

The operating point with .ic on the 122 thermal nodes costs about four times one without, at a
similar count of iterations (6.2 against 1.3 s with KLU, 12.0 against 2.2 s without). A .nodeset of
every node from the heating run's operating point made it worse (true gmin stepping, 16 s). So
the three frequencies share one run and one operating point: the clock steps from 7.84 to 8.0 and
8.16 GHz, phase continuous, and each window starts 0.4 ns after its step. A start from zero with
ramped supplies and `uic`, which skips the operating point, was tried and dropped: div3's enable
level shifter (its weak, long pull-up) holds the counter for about 6 ns.

## Failure 3: the held operating point's cost and retries at 125 °C

In the runs on commit db6c34d, the duty run's first KLU start (rshunt=1e9, gmin=1e-10) failed in 16
of 60 samples at 125 °C, most at tt and ff, and the retries lift those samples to 30–87 CPU
seconds. On those 16 decks (operating point only) rshunt=1e12 started 10 and rshunt=1e12 with
gmin=1e-10 started 8, and a failed start cost 5–37 s, so neither is a cure. The default solver
starts every one, at 12–20 s for the operating point with .ic. In the CI rehearsal of b1904a0, 19
of 120 samples took over 30 CPU seconds, up to 157 s.

Cause: .ic itself. ngspice's matrix load took 4.4 ms an iteration with .ic on the 124 thermal nodes
against 0.9 ms with the nodes held by sources (ngspice's own figures, the operating point alone, ss
125 °C, sample 3, the decks of commits e0766b3 and f05528b). KLU's start with .ic failed at tt
125 °C sample 1 and ff 125 °C samples 1 and 2, and the same decks with sources in place of .ic
started at their first start, with KLU and the default gmin.

Fix (commit f05528b): each thermal node gets a behavioural current source,
`i=(time>0)?0:1e6*(v(node)-rise)`, which holds the node at its rise in the operating point and is
off from the first time step on, as .ic is. At tt 125 °C sample 1 the held operating point is
within 1 µV of the one with .ic at every node. A hold of 1 W/K left 0.24 mK of error on a thermal
node, where 1e6 W/K leaves none that the log shows. A hold of 1e3 W/K still failed KLU's start at
tt 125 °C sample 1, and 1e6 started it. In 120 samples (the sign-off set) one duty run needed
gmin=1e-10 and none the default solver, and no figure moved by more than 0.0001% in 12 samples run
before and after (Divide-by-3, "Duty bench"). The heating run keeps its .nodeset, since its
operating point must find the balanced state's rises itself, and one heating run of those 120 (ff
125 °C sample 12) still needed its second start. Without the .nodeset, KLU's start of the heating
run failed in 5 of 13 decks that start with it (operating points alone, each at the gmin of its
sample's last start: the 12 samples run before and after, and ff 125 °C sample 12), so it stays.
