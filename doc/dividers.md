# fumarole-clock: the feedback chain

The feedback chain divides the oscillator by 32 for the PFD. Four CML divide-by-2 stages
(`cml_div2`) run on vcc from the oscillator buffer's emitter-follower level down to 500 MHz, a
converter (`cml2cmos`) takes that to 1.2 V CMOS, and a TSPC divide-by-2 (`tspc_div2`) gives fb at
250 MHz from its strong qb output. Two more TSPC stages make fbh and fbq, the state bits that the
logic reads (tspc_div2q, the same divider without qb); they take fb through the count gate, so fbgate low freezes them. The level
`top/fbdiv.sp` holds the instances, with the CMOS tail (the fb stage, the gate and the two count
stages) as its own subcircuit `fbtail`, which the PFD and pump's benches reuse. One rst, active
high, resets every stage; en switches the converter and so the CMOS part. While rst is high every cml_div2 output
is high (the crossed links see two of them low), fb is high and fbh and fbq are low.

Only the first stage runs at the oscillator's rate, so only it has a unit tail (vbn_cml) and
sets divider_range. Stages 2, 3 and 4 run at a half, a quarter and an eighth of a unit on
vbn_div, and cml_div2 #5 (/6, in `top/fumarole.sp`) at a third on vbn_div6 (see Scaled stages).

## cml_div2

Each latch is a clock pair stacked under a track pair and a hold pair. The master tracks while
inn is high and follows the slave inverted; the slave tracks while inp is high and follows the
master. The latch pairs take their bases straight from the collectors, with no follower in the
loop, so the clock pair's collectors sit one Vbe below vcc and the clock can sit at
emitter-follower level without saturating it. The outputs leave through emitter followers at that
same level, so stages chain directly.

| port | level | function |
|---|---|---|
| vcc, gnd | 2.5 V, 0 V | supply |
| inp, inn | CML at emitter-follower level (common mode about vcc − 1.0 V), 300 to 800 mVppd | clock |
| rb | about 0.85 vcc from cml_rst, or 0 V | high: holds outp high and outn low |
| outp, outn | CML at emitter-follower level | clock / 2 |
| vbn_cml | tail bias from the bias cell (0 V in standby) | every tail |

| parameter | default | meaning |
|---|---|---|
| k | 1 | latch tail in CML units (doc/interfaces.md): tail Nx = k, emitter rppd m = k, loads m = k |
| lef | 0.5 | emitter resistor length of each output follower's tail, in µm; 0.5 is one unit, longer is a fraction of one for the slower stages |
| nt | 1 | tail devices in slices: each tail is npn13G2 Nx = k·nt with nt emitter resistors in parallel |
| lt | 0.5 | length of each tail emitter resistor, in µm (0.5 for a unit, the slice's own length for a scaled stage) |
| wl, ll | 1, 2 | width and length of each load, in µm |

### Reset

The reset steers the master's own tail. A third npn (xqr) shares the tail node with the master's
clock pair and has its collector on mn. While rst is high its base rb sits at about 0.85 of vcc,
well above both clock levels, so xqr takes the whole tail. mp then rests at vcc and mn one swing
below. No current is added, and rb stays below mn, so xqr does not saturate. rb comes from the
CMOS rst through a level shift in the vcc domain, `cml_rst` (an hv nmos into 25 kΩ, an hv
inverter, and an rppd divider). The nmos's source switch is gated by vbn_cml, so the shift draws
nothing in standby whatever rst is. Every device of cml_rst has the size of one stage's own shift,
repeated `stages` times. The four stages of the chain share one shift in `top/fbdiv.sp` at
stages=6: four for their bases and two more for the 24 fF of the route along them, so rb falls
within 18 ps of a stage's own shift. cml_div2 #5 (/6) keeps a shift of its own (stages=1) in
`top/fumarole.sp`, gated by its own vbn6. While rst is high the chain's shift draws about 0.9 mA
(0.15 mA a slice). A dummy npn on mp matches xqr's collector capacitance.

A second reset npn (xqrs) steers the slave's tail to sn from the same rb, with a dummy on sp, so
the slave holds outp high whatever the clock level. Both latches are known in reset, so a stage
whose clock input is held low starts from a known state too. After rst falls, a master whose
clock is low takes the slave's inverted state at once, and each stage toggles on its next
rising clock edge. `top/fbdiv.sp` crosses two links (xd3 to xd4, xd4 to the converter),
so the count starts 12 input cycles on and fb's first edge lands near a reference edge after a
wake (doc/wake.md).

## cml2cmos

An npn pair switches a small tail. Its collector currents leave the vcc domain through hv pmos
mirrors, which hold the collectors one hv |Vgs| below vcc, so the pair never saturates at
emitter-follower inputs. In the vdd domain, branch p is mirrored up by an lv pmos mirror and
branch n pulls down, so node x compares the two currents and swings rail to rail. Two inverters
square it. The pmos that pulls x up is 1.25 times its diode, because branch p reaches x through
one mirror more and would otherwise rise late. The tail bias comes from en through a resistor,
so en low turns every current off, and an nmos on x holds the output low.

| port | level | function |
|---|---|---|
| vcc, vdd, gnd | 2.5 V, 1.2 V, 0 V | supplies |
| inp, inn | CML at emitter-follower level, 500 MHz | input |
| en | CMOS, active high | low: no current, out low |
| out | CMOS | high while inp > inn |

## tspc_div2

A true single-phase-clock divider. A pmos-precharge latch makes a = not(d) while clk is low, a
precharged stage makes b = not(a) while clk is high, and a clocked inverter makes n3 = not(b)
while clk is high. d is n3 itself, so n3 inverts on each rising clk edge, and q = not(n3). For
reset, one nmos pulls b low and one pmos opens b's precharge path, so there is no static current
while rst is high; b low drives n3 high and q low. The first rising clk edge after rst falls
sets q high.

The dynamic nodes float for half a clock period. Weak long keepers (W/L = 0.15/0.5 µm) hold each
one's floating state, so the cell still divides when the clock is slow and the leakage is high.
n3 has a weak inverter from q. b has a pmos gated by n3 for its high state, and an nmos pair gated
by n3 and clk for its low state, which is on only while clk is high so it never fights the
precharge. a has an nmos pair gated by b and clk for its low state.

| port | level | function |
|---|---|---|
| vdd, gnd | 1.2 V, 0 V | supply |
| clk | CMOS | q toggles on each rising edge |
| rst | CMOS, active high | q low and qb high while held |
| q, qb | CMOS, static inverters | complementary outputs |

`tspc_div2q` is the same divider with q alone (kq = 1) and no qb inverter. The two stages of
ref/4 and the count stages fbh and fbq use it, since nothing takes their qb. The fb stage keeps
tspc_div2 for its strong qb.

## Count gate

The logic counts fb at full resolution with a counter on fbq and the two state bits fbh and fbq,
and it reads both before and after each window. That works only if nothing moves while it reads,
so fb reaches the count stages through a gate, fbg = fb and fbgate (design review, case 4). The
logic passes fbgate through a latch that is open while fb is low, so the gate opens and closes
while fb is low and the first count stage sees only whole pulses. With its clock held low a TSPC stage is static (the
precharge holds b and the keeper holds n3), so the state holds as long as fbgate stays low.

fb itself goes on to the PFD. The only thing of the count that it drives is one inverter, whose
output feeds a NOR with the inverted fbgate. So the edge into the PFD sees the same load whether
the gate is open or closed and whatever state the count stages hold. The inverter is sized so
that fb's edge stays where the first count stage's clock input left it before the gate.

| port | level | function |
|---|---|---|
| fbgate | CMOS, active high | fb to the count stages. It may move only while fb is low |
| fbh, fbq | CMOS | fb/2 and fb/4. They hold their state while fbgate is low |

We ran the deck `benches/count_gate.sp` (`make count-gate CORNER=tt TEMP=27`, one run of about
4 CPU minutes, with the deck as committed beside this page). It runs three copies of the tail from one ideal 500 MHz clock, each with
the pfd on its fb: copy a with the gate open, copy b with fbgate low for three fb cycles (13.5 to
25.5 ns, moved 0.33 ns after fb falls), and copy c wired as the chain was before the gate, with
the first count stage clocked straight from fb. The copies share the time steps.

| figure | value |
|---|---|
| fb's rising edge into the pfd, copy b less copy a, over nine edges | at most 2.4 fs (while gated), under 40 as after |
| count modulo 4 (fbq xor fbh, fbh) of copy b, sampled in fb's low half from 14.2 to 26.2 ns | 3, 3, 3, 3: held |
| copy b after the gate reopens | resumes on the next fb edge, three counts behind copy a |
| fb's edge in copy c less copy a | −0.19 ps and +0.36 ps on alternate edges |

Without the gate, fb's edge moved 0.55 ps with fbh's state, because the first count stage's clock
input loads fb by its state. With the gate, fb's edges into the pfd lie on a grid to within the
deck's resolution, and their mean lies 0.09 ps earlier than the old mean. The same comparison with
separate runs of one copy each (a hand deck, so each run had its own time steps) gave at most
0.002 ps between the gate open and the gate moved. We also ran the deck at ff, 125 °C and at ss,
−40 °C, in a version that took copy b's edge from meas's crossing times (about 10 fs of
resolution): b less a read 0 and at most 10 fs, fbh and fbq held over the three gated cycles and
resumed three counts behind, and copy c's edges alternated by 0.52 and 0.63 ps.

The loop bench's open run 1 (`benches/loop.py`, open_deck("run 1") at tt, run by hand with the
header and cells of the cycles bench's run at tt) gives the same oscillator frequency on e132b96
and on the tree before the gate (36ba738), 7.99998 GHz, in 5.5 and 5.3 CPU minutes. fb's first edge after 11 ns is at 11.42719 ns with the gate and
11.42701 ns on the tree before it. The 0.18 ps is the distance to the old chain's early edge,
which is the one that run 1 meets there, so benches/loop.sp's start values stand.

With the gate, the divider bench at tt (`signoff sim signoff/fumarole.toml divider --corner tt`
on e132b96, 7.4 CPU minutes) repeats the tt column below: every point from 8 to 14 GHz divides by
32, the first fb edge comes 42.3 and 49.3 input cycles after the release at 8 and 14 GHz, and the
largest Vbc with rst high is 0.3182 V. The cycles bench at tt (19.4 CPU minutes, on a tree that
differed from f14c9ad only in the width of the test point's pmos next to vctrl, then 0.3 µm)
reads ratio 32 and correction 1.165 with the gate in the loop.

## Scaled stages

A stage's speed need only match its own input rate, so the tails fall by half at each stage
after the first. Each scaled stage is built of slices, and every slice copies a replica in the
bias cell whose loop holds its load's drop at 300 mV (doc/bias.md). The switching pairs stay at
Nx = 1, and the loads grow as the tail shrinks, so every stage keeps the unit's swing.

| stage | input (GHz, at 8 GHz) | bias | tail | tail slices (nt, lt) | loads (wl × ll, µm) | follower lef | follower at tt (mA) |
|---|---|---|---|---|---|---|---|
| xd1 | 8 | vbn_cml | 1 unit | unit | 1 × 2 | 0.5 | 0.527 |
| xd2 | 4 | vbn_div | 1/2 | 4 × an eighth, 6 µm | 4 × 18 | 4 | 0.087 |
| xd3 | 2 | vbn_div | 1/4 | 2 × an eighth, 6 µm | 2 × 18 | 6 | 0.064 |
| xd4 | 1 | vbn_div | 1/8 | 1 × an eighth, 6 µm | 1 × 18 | 6 | 0.064 |
| xdiv6 (#5) | 2.67 (from div3) | vbn_div6 through outbuf_sel | 1/3 | 3 × a ninth, 7 µm | 3 × 20 | 1 | 0.214 |

Loads of the replica's length and n times its width keep the rppd heads in proportion, so each
load is the replica's divided by its slice count to within 0.4%. The slices run at the replica's
current density, so vbn_div holds the right current in every slice and needs no match of Vbe
between sizes. vbn_div and vbn_div6 go to 0 V in standby, as vbn_cml does.

The reset shift (cml_rst) is unchanged. Its rb reaches xqr and xqrs of every stage, which steer
whatever tail the stage has, so the scaled stages reset as the unit does. The scaled stages add
about one input cycle of latency at tt (doc/notes/fbdiv-scaled-latency.md), which the count's
start (12 counts on instead of 11) takes back.

## Measured figures

We ran the divider bench (`signoff sim signoff/fumarole.toml divider --corner C -j 1`, branch
wt/chain at 0838d8b) on the scaled chain. The bench drives a copy of cml_div2 #5, sized as in
`top/fumarole.sp` and biased from vbn_div6, from its own sine at a third of the chain's input.
Swings are the peak-to-peak differential output of each stage after the count has started, and
the supply currents are averaged over the same window (chain alone, #5 on its own supply).

| figure | tt | ss | ff |
|---|---|---|---|
| fmax_ghz (8 to 14 GHz) | 14 | 14 | 14 |
| first fb edge after rst falls, input cycles, at 8 / 14 GHz | 31.4 / 56.2 | 35.0 / 61.2 | 29.6 / 36.4 |
| largest Vbc of any cml_div2 HBT with rst high (V) | 0.3074 | 0.3068 | 0.3115 |
| vbn_cml / vbn_div / vbn_div6 (V) | 0.948 / 0.881 / 0.882 | 0.867 / 0.782 / 0.783 | 1.002 / 0.946 / 0.948 |
| tail, one side, xd1 / xd2 / xd3 / xd4 / #5 (mA) | 0.519 / 0.257 / 0.128 / 0.064 / 0.173 | 0.471 / 0.229 / 0.115 / 0.057 / 0.154 | 0.578 / 0.291 / 0.146 / 0.073 / 0.196 |
| follower, xd1 / xd2 / xd3 and xd4 / #5 (mA) | 0.527 / 0.087 / 0.064 / 0.214 | 0.478 / 0.076 / 0.058 / 0.173 | 0.589 / 0.100 / 0.073 / 0.261 |
| swing at 8 GHz, stages 1 / 2 / 3 / 4 / #5 (mVppd) | 566 / 610 / 603 / 598 / 567 | 526 / 579 / 576 / 577 / 549 | 596 / 629 / 615 / 611 / 585 |
| swing at 14 GHz, same order (mVppd) | 558 / 589 / 590 / 582 / 563 | 517 / 542 / 555 / 554 / 520 | 584 / 608 / 605 / 600 / 593 |
| chain at 8 GHz, vcc / vdd (mA) | 3.586 / 0.148 | 3.208 / 0.127 | 4.052 / 0.179 |
| chain power at 8 GHz (mW) | 9.14 | 7.76 | 10.86 |
| bench time, one thread (min) | 3.0 | 3.8 | 3.2 |

Each stage's input frequency is its own: at the 8 GHz point stage 2 runs from 4 GHz, stage 4
from 1 GHz and #5 from 2.67 GHz. The scaled stages swing 30 to 50 mVppd more than stage 1,
which loses some of its swing at 8 GHz. Over the three corners xd2's tail is 0.486 to 0.504 of
xd1's, xd3's and xd4's are a half and a quarter of xd2's, and #5's is 0.328 to 0.339 of xd1's.
The slices track their own replica, not xd1, so the ratio moves by the few percent between the
two loops. The first fb edge comes about 16 cycles later at 13 and 14 GHz at tt and from 12 GHz
at ss, where the converter misses q4's first pulse, as on the unit chain.

The same 8 GHz deck at tt with the unit chain of main (9e18ace) in place of the scaled one, run
by hand, draws 6.717 mA from vcc and 0.148 mA from vdd, 16.97 mW. The scaled chain saves
7.83 mW. The bias cell's two new loops cost 0.41 mW (an operating point of the cell alone at
tt: vcc 0.238 mA against 0.133 mA, vdd 0.669 mA against 0.548 mA), so the IP should draw about
7.4 mW less than the 54.0 mW of the loop bench in the CI rehearsal of 972015c, about 46.6 mW.
The loop bench has not been run on this chain.

### Earlier runs

The runs below are on the chain before the scaled stages, with every stage at a unit tail.

The divider bench (`benches/divider.py`, run by `signoff sim signoff/fumarole.toml divider
--corner C` on commit 16bb796 of branch wt/cost, once at each corner) drives the chain of
`top/fbdiv.sp` from a 300 mVppd differential sine at emitter-follower level through 50 Ω a side.
The chain starts in reset from the operating point and is released by a 30 ps edge. A point
passes when fb stays still while rst is high and every fb period counted holds exactly 32 input
cycles, over two whole periods from the first fb edge 40 input cycles or more after the release.
vbn_cml comes from the bias cell's operating point with the chain in reset on it, and the rows
on xqr, vbn_cml and the tails are read at that operating point. The frequency list ends at
14 GHz, so 14 GHz is a lower bound. The run has the shared reset shift (stages=6) and the count
stages in tspc_div2q. Where a figure of the run on c6210b1, before both, differs, it follows in
brackets.

| figure | tt | ss | ff |
|---|---|---|---|
| fmax_ghz (highest point of 8 to 14 GHz that divides by 32) | 14 | 14 | 14 |
| first fb edge after rst falls, input cycles, at 8 / 14 GHz | 42.3 / 50.3 (49.3) | 45.5 (44.5) / 69.6 | 40.8 / 46.9 |
| largest fb period's departure from a whole number of input cycles, over the points run | 0.003 | 0.003 | 0.001 |
| largest Vbc of any cml_div2 HBT with rst high, 8 GHz point (V) | 0.3182 (0.3185) | 0.3179 (0.3181) | 0.3196 (0.3199) |
| rb with rst high (V) | 2.055 | 1.923 | 2.175 |
| xqr's Vbc with rst high, xd1 (V) | −0.143 (−0.144) | −0.152 (−0.158) | −0.143 |
| share of the master's tail that xqr takes with rst high, xd1 | 99.86 % | 99.59 % | 99.96 % |
| vbn_cml (V) | 0.948 | 0.867 | 1.002 |
| master tail, xd1 (mA) | 0.519 | 0.470 | 0.578 (0.579) |
| follower tail, lef 0.5 / lef 2 (mA) | 0.527 / 0.229 | 0.477 / 0.213 | 0.589 / 0.251 (0.252) |
| bench time, one thread (min) | 6.3 | 6.6 | 8.0 |

The first fb edge moved by one input cycle at 13 and 14 GHz at tt and at 8 GHz at ss, because
the shared rb falls about 18 ps later than a stage's own did (doc/notes/fbdiv-shared-reset-shift.md).
The other points at tt (8 to 12 GHz) match the same bench's run on dbc7a1e, before the change.
At ss and ff only the 8 and 14 GHz points were recorded before. The loop bench's deck at tt
gives fb's first edge after 11 ns within 0.1 ps of dbc7a1e's (doc/notes/loop-runtime.md). The
cycles bench at tt on 241c5db (the whole transistor loop with every change of that branch, 21.1
CPU minutes) reads ratio 32, correction 1.019 and fb 50.3 ps late at the first pair.

These runs were made on the chain before the slave reset and the crossed links. Those start the
count 11 input cycles on, so fb's first edge now comes 11 input cycles earlier, and the bench's
count from the first edge 40 cycles or more after the release still finds two whole periods
(doc/wake.md). The divider bench at tt on the new chain (`signoff sim signoff/fumarole.toml
divider --corner tt` on branch wt/relock at fed56c4, about 7 minutes of one core) gives fmax_ghz
14, the first fb edge 31.3 input cycles after the release at 8 GHz and 55.4 at 14 GHz, and a
largest Vbc of 0.3072 V with rst high. At 14 GHz the converter misses q4's first pulse after the
reset, as at ss from 12 GHz before, so the first edge comes 16 cycles later. That is outside the
band. The bench has not been run at ss and ff on the new chain.

The largest Vbc with rst high belongs to the slave's track pair (xd1.xqds1), whose base is the
master's high collector while its collector is one swing lower. That is the latch's ordinary
swing, as in normal operation. At ss from 12 GHz it is 16 input cycles longer because cml2cmos misses
q4's first pulse after the reset (doc/notes/fbdiv-cml2cmos-first-pulse.md).

Figures carried over from the first cut's hand decks (not rerun with the divider bench):

| figure | value | run |
|---|---|---|
| cml2cmos collectors of the npn pair | 1.37 V ss, 1.47 V tt, 1.61 V ff | DC deck, doc/notes/fbdiv-cml2cmos-fold.md |
| cml2cmos duty at out, 500 MHz square CML in | 51.4 % tt, 52.1 % ss, 51.2 % ff | same deck |
| cml2cmos duty in the whole chain at 8 and 9 GHz | 51.4 to 52.9 % | chain deck, same note |
| tspc_div2, two cells in cascade | divide at 62.5 MHz at ss 125 °C and ff 125 °C, and at 1.5 GHz at tt and ss | decks ts_*.sp, doc/notes/fbdiv-tspc-leakage.md |
