# The chain's restart after a wake

After a wake the logic releases the feedback chain's reset through `retime`, so the release
lands on a rising edge of the reference. fb's first rising edge then comes a fixed number of
oscillator cycles later plus the chain's own delays. We want that edge on a reference edge, so
that the PFD starts from its reset state with a small phase error and the pump can be enabled
at that pairing.

## Design

Every cml_div2 stage holds outp high while rst is high. Before this change the chain sat at the
count where every stage's clock input was high, and fb's first edge came 43 oscillator cycles
after the release edge at tt (5.41 ns at 8.0 GHz, 1.41 ns past the next reference edge).

The chain now starts 12 counts further on. Two links between stages are crossed in
`top/fbdiv.sp` (xd3 to xd4 and xd4 to the converter), so those stages see their input low in
reset. A crossed link into stage k+1 moves the start by half the period of stage k's output,
so the links from xd1, xd2, xd3 and xd4 weigh 1, 2, 4 and 8 input cycles. A stage whose clock input is low keeps its slave latch closed, so its state
would be whatever the slave held before. Each cml_div2 therefore also steers its slave's tail
with a second reset transistor (xqrs on sn, with a dummy on sp), driven by the same rb as the
master's. Both latches are then known whatever the clock level, and a stage released with its
clock low takes the slave's inverted state into its master at once and toggles on its next
rising clock edge. The crossing is free in the steady state (a differential pair swapped), and
the slave's reset adds one collector and one emitter to nodes that already carry one of each.

The count that fb's first edge needs falls from 32 + 12 to 20 oscillator cycles after the
release. With the chain's own latency of about 12.3 cycles at tt (retime's clock-to-q, the
release of xd1's tail, the scaled stages 2 to 4, the converter and the fb stage), the first
edge lands within one oscillator period of the next reference edge. The scaled stages made the
latency one cycle longer, and the count took it back (doc/notes/fbdiv-scaled-latency.md).

| change | file |
|---|---|
| xqrs and its dummy xqrsd in the slave | cells/cml_div2.sp |
| the links xd3 to xd4 and xd4 to xc crossed | top/fbdiv.sp |

The oscillator's phase at the release is random, so the first counted edge and fb's first edge
move over one oscillator period from wake to wake. That period is part of the skew below.

## Wake bench

`benches/wake.py` (bench `wake`, row `wake_skew`, the design's own bound of ±150 ps) drives the
chain of `top/fbdiv.sp` from a 300 mVppd sine at the oscillator buffer's level, as the divider
bench does, with vbn_cml from the bias cell's operating point with the chain in reset. A 250 MHz
CMOS reference with 20 ps edges clocks `retime`. d falls 1 ns before the reference edge at 2 ns,
which takes the release. The bench runs 7.84 and 8.16 GHz, each with the input at four phases a
quarter period apart at the release, checks that fb divides by 32 from its first edge, and
prints the worst skew of fb's first rising edge from the nearest reference edge (skew_ps), the
least and largest skews, and the mean latency from the release edge to fb's first edge.

## Pump enable

Every fb edge after the restart lands within 0.58 ns of a reference edge at every corner, so the
PFD must leave reset away from the reference edges. The logic raises en_cp one clk_q cycle after
divrst falls, and clk_q's edges follow reference edges, so en_cp rises just after a reference
edge (read from rtl/logic_sequencer.sv). A late fb edge can then reach the PFD before its
reference edge and be taken for a whole period's error. en_cp should pass through a flop on the
reference's falling edge, so that the PFD leaves reset 2 ns from both edges. That flop is not
built yet.

## Measured figures

`signoff sim signoff/fumarole.toml wake --corner C -j 1` on branch wt/chain at 0838d8b (the
scaled chain, 12 counts on), beside the CI rehearsal of 972015c (unit chain, 11 counts on):

| corner | skew, wt/chain (ps) | latency, wt/chain (ns) | skew, 972015c (ps) | bench time (min) |
|---|---|---|---|---|
| tt | −18.1 to +126.2 | 4.057 | −28.7 to +110.9 | 3.5 |
| ss | +405.6 to +575.4 | 4.493 | +345.5 to +480.1 | 3.9 |
| ff | −335.2 to −155.6 | 3.757 | −313.0 to −138.2 | 3.5 |

The row is met at tt and missed at ss and ff. The scaled stages' delay grows more from tt to
ss than the unit stages' did, so the skew at ss is about 60 to 95 ps later than before and at ff
about 20 ps earlier.

### Earlier runs

`signoff sim signoff/fumarole.toml wake --corner C` on branch wt/relock, on the cells of
2370f84 (tt and ss before the skew's arithmetic moved into a tested function of the bench in
fed56c4, with the same deck). Each corner took about 11 minutes of one core, eight runs of about 1.3 minutes.

| corner | skew over 7.84 and 8.16 GHz and four phases (ps) | latency (ns) | retime's clock-to-q (ps) |
|---|---|---|---|
| tt | −60.5 to +80.3 | 4.012 | 122.5 |
| ss | +313.7 to +449.6 | 4.384 | 165.7 |
| ff | −313.0 to −168.8 | 3.762 | 91.5 |

The row is met at tt and missed at ss and ff (doc/notes/wake-skew-corners.md). The latency's
spread over the corners comes mostly from the converter (cml2cmos, 469 ps at ff to 757 ps at ss
from q4's crossing to c500's) and the fb stage (206 to 346 ps from c500 to fb), and less from
retime (92 to 166 ps). The count itself only moves it by whole oscillator cycles.

Before the change, the same bench at 8.0 GHz with the input at phase 0 gave +1414.7 ps at tt,
+1691.1 ps at ss and +1102.1 ps at ff. The change moved fb's first edge 1372.1 ps earlier at tt,
11 oscillator periods less 2.9 ps, and that 2.9 ps is the slave reset's load on the chain.
