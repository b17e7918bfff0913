# Output buffer

The output buffer (cells/outbuf.sp) selects one of the three divided clocks and drives the ADC's
150 fF per side. It is built of CML units (doc/interfaces.md): a select stage of one unit pair for
each output on one pair of unit loads, and a driver of two units whose bases sit directly on the
select loads. Only the selected pair has its tail on. Its tail base is switched to vbn_cml by a
small level-shifting switch (outbuf_sel) while `en` and its select are high, and pulled to gnd
otherwise. outbuf_sel is the two-input form of outbuf_sw. outbuf_sw has a third input c, active
low, and only div3's switch uses it.

## Ports

| port | level | function |
|---|---|---|
| vcc, gnd | 2.5 V | supply |
| i2p i2n, i3p i3n, i6p i6n | CML, emitter-follower level | the /2, /3 and /6 clocks |
| sel2 sel3 sel6 | CMOS 1.2 V, one hot | output select |
| en | CMOS 1.2 V, active high | low turns every tail off |
| outp outn | CML, collector level | to the ADC, 150 fF per side |
| vbn_cml | bias | tail base voltage from the bias cell |

## Edge error from the other paths

Every divider that runs while another output is selected leaves a pattern on the pins. With /3
selected, the /2 tap (which always runs, because the loop needs it) repeats every two /3 periods,
so the ADC clock's rising edges alternate. Three measures keep this under the 0.5 ps that the
design allows:

- cml_div2 #5 (/6) has its tails off unless /6 is selected. Its vbn_cml comes through an outbuf_sel
  instance in top/fumarole.sp, driven by en_div3 and sel6.
- div3 is off in /2 mode. Its vbn_cml comes through a wider outbuf_sw (m=4, for its ten tails)
  that opens only while en_div3 is high and sel2 is low. This holds whatever the logic does with
  en_div3.
- The select pairs of /2 and /3, the two outputs that can run unselected, each have a twin pair
  whose tail is always off and whose collectors are crossed. An off pair feeds its input to the
  loads through Cbc and through the small emitter current that recharges its floating tail node.
  The twin feeds the same charge into the other load, so the differential feed-through cancels.
  The /6 pair needs no twin, because its divider is off whenever it is not selected.

In /6 mode the /2 and /3 clocks repeat within each /6 period, so they move every rising edge by
the same amount and leave no edge error.

The steps were measured on hand decks made from the outbuf bench's sel3 deck at ss (8.16 GHz,
/3 selected), changing one thing at a time:

| output path | edge error at the pins |
|---|---|
| as first built: /6 running, no twins, driver of three units | 3.75 ps p-p (edges alternate) |
| /6 gated | 1.57 ps |
| /6 gated, /2 inputs of outbuf held at a DC level (the /2 divider still running) | 0.018 ps |
| /6 gated, twins on /2 and /3 | 0.016 ps |

The third row shows that the /2 divider's load on the shared clock source adds nothing
measurable. The whole remainder came through the select pair.

## Driver

The driver has two units (1.0 mA) on loads of 292 Ω. With the 150 fF pin and the estimated wire
load, its time constant is about 50 ps, which keeps about 0.84 of the 600 mVppd at 4.08 GHz.

## Results

From the outbuf bench (`signoff sim signoff/fumarole.toml outbuf --corner CORNER`, schematic with
estimated wire loads). The sources are the real cml_div2 #1 (with #2 behind it), div3 and cml_div2
#5, clocked from an 8.16 GHz sine of 450 mVppd at the oscillator buffer's level through 50 Ω a
side, with vbn_cml from the bias cell in the transient. Each output runs at its highest frequency,
and the figures are taken over the last 6 ns of a 10 ns run.

The bench at tt on dbc7a1e (branch wt/records), whose cells are those of the CI rehearsal of
25a8658, took 6.6 minutes of one core:

| output | swing (mVppd) | edge error (ps) | buffer current (mA) |
|---|---|---|---|
| /2, 4.08 GHz | 506.3 | 0.007 | 1.567 |
| /3, 2.72 GHz | 579.5 | 0.050 | 1.565 |
| /6, 1.36 GHz | 614.5 | 0.048 | 1.567 |

The same bench at tt with div3 as drawn (its extraction, the e2 netlist of two instances per
edge-setting device) on ac8b6b9 took 3.0 minutes of one core:

| output | swing (mVppd) | edge error (ps) | buffer current (mA) |
|---|---|---|---|
| /2, 4.08 GHz | 506.2 | 0.006 | 1.568 |
| /3, 2.72 GHz | 574.8 | 0.011 | 1.566 |
| /6, 1.36 GHz | 613.0 | 0.061 | 1.568 |

The /3 swing is 4.7 mV lower than on the schematic, and the edge errors stay far below 0.5 ps.
The other corners were not run on the extraction.

In the CI rehearsal of 25a8658 the bench gave 468-628 mVppd and edge errors of 0.004-0.079 ps
over tt, ss and ff, the worst swing at ss on /2. Only those ranges are recorded from that run.

The table below comes from the bench at each corner on branch wt/outbuf (c3c089d). Its CPU
times are those of the runs on that branch after main was merged into it (00c1e73).

| corner | output | swing (mVppd) | edge error (ps) | buffer current (mA) |
|---|---|---|---|---|
| tt, 27 °C | /2, 4.08 GHz | 506.9 | 0.008 | 1.569 |
| tt, 27 °C | /3, 2.72 GHz | 580.1 | 0.058 | 1.567 |
| tt, 27 °C | /6, 1.36 GHz | 615.1 | 0.047 | 1.569 |
| ss, 125 °C | /2 | 468.3 | 0.007 | 1.414 |
| ss, 125 °C | /3 | 552.1 | 0.018 | 1.410 |
| ss, 125 °C | /6 | 602.4 | 0.031 | 1.411 |
| ff, −40 °C | /2 | 541.6 | 0.006 | 1.752 |
| ff, −40 °C | /3 | 604.7 | 0.087 | 1.751 |
| ff, −40 °C | /6 | 628.9 | 0.046 | 1.753 |

The same bench on commit 241c5db of branch wt/cost, with outbuf_sel in the four selects and the
/6 divider's switch (`signoff sim signoff/fumarole.toml outbuf --corner C`, 6.3, 6.3 and 5.1
minutes of one core at tt, ss and ff), beside the same bench at tt on dbc7a1e before the change:

| corner | output | swing (mVppd) | edge error (ps) | buffer current (mA) |
|---|---|---|---|---|
| tt, dbc7a1e | /2, /3, /6 | 506.3, 579.5, 614.5 | 0.007, 0.050, 0.048 | 1.567, 1.565, 1.567 |
| tt | /2, /3, /6 | 506.3, 579.5, 614.5 | 0.007, 0.049, 0.049 | 1.567, 1.565, 1.567 |
| ss, 125 °C | /2, /3, /6 | 468.0, 551.6, 601.9 | 0.010, 0.019, 0.032 | 1.413, 1.409, 1.409 |
| ff, −40 °C | /2, /3, /6 | 540.7, 603.8, 628.0 | 0.004, 0.079, 0.047 | 1.749, 1.748, 1.750 |

At tt the swing and the current are those of dbc7a1e, and the edge errors differ by 1 fs. The
table above came from an earlier tree, whose swings lay up to 0.9 mV higher.

With cml_div2 #5 at a third of a unit on vbn_div6 (followers of about 0.21 mA) and cml_div2 #2
at half a unit as #1's load, the bench at tt (branch wt/chain at 0838d8b, 2.2 minutes of one
core) gives /2, /3 and /6 swings of 506.2, 579.6 and 614.4 mVppd, edge errors of 0.007, 0.051
and 0.056 ps and a buffer current of 1.568, 1.566 and 1.569 mA. The /6 edge error rose by 7 fs
and its swing is unchanged, so the lighter /6 divider leaves the pins as they were.

The limit is 400 mVppd (out_swing) and the design's own bound on the edge error is 0.5 ps
(out_edge_err). The edge error left is a slow drift of the edges across the window (at most
0.09 ps, ff, /3), with no pattern from edge to edge. The bench took 6.2, 6.5 and 5.6 minutes of
one core for its three runs at tt, ss and ff. The current follows the unit tail, which the bias
cell sets for 300 mV across a unit load, so it rises as the resistors fall at ff. Three units
(one select pair and a driver of two) are the least that the unit allows, so the buffer takes
1.41–1.75 mA over the corners.

The same bench at the other temperatures (`--at temp=...`, on branch wt/outbuf at 603ea8a), for
the swing's spread over temperature and the crossings of the corners:

| corner | /2 swing | /3 swing | /6 swing | edge error, worst | current |
|---|---|---|---|---|---|
| tt, −40 °C | 504.4 | 576.4 | 610.1 | 0.062 ps (/3) | 1.557 mA |
| tt, 125 °C | 512.0 | 589.3 | 628.4 | 0.069 ps (/3) | 1.591 mA |
| ss, −40 °C | 468.5 | 547.7 | 591.8 | 0.037 ps (/6) | 1.393 mA |
| ff, 125 °C | 560.4 | 633.9 | 663.8 | 0.101 ps (/3) | 1.838 mA |

Not run: mismatch, and the current with `en` low of this version.

## Earlier figures

The first version (a driver of three units, no twins, /6 never gated) was measured by a hand bench
with ideal 600 mVppd sines at vcc − 1.0 V on all three inputs, 150 fF per side and an ideal
vbn_cml:

| corner | /2, 4.08 GHz | /3, 2.72 GHz | /6, 1.36 GHz | current |
|---|---|---|---|---|
| tt | 538 mVppd | 571 mVppd | 582 mVppd | 1.98 mA |
| ss | 514 mVppd | 560 mVppd | 577 mVppd | 1.80 mA |
| ff | 553 mVppd | 578 mVppd | 584 mVppd | 2.18 mA |

On that hand bench the unselected inputs reached the differential output at −40 to −55 dBc
(doc/notes/outbuf-feedthrough.md). With `en` low it drew 0.05 nA at tt and 1.9 nA at ss (125 °C).
