# pfd: gain near zero error 1.34x the gain at +-300 ps (fixed)

**Seen.** The pfdcp bench read gain_ratio 1.342 / 1.349 / 1.268 at tt / ss / ff (design review
L3). A hand deck of the pfd and pump with ideal ramps on ref (20 ps) and fb (40 ps), ideal bias
currents and vctrl held at the tt lock voltage (0.426 V) read 1.354 and showed where it came from. The flop that fired
last releases up to 19 ps sooner than a flop that has been waiting, so the width difference of
up and dn grows faster than the skew until the skew reaches some 60 ps:

| skew (ps) | 0 | 8 | 15 | 25 | 40 | 60 | 300 |
|---|---|---|---|---|---|---|---|
| up's width (ps) | 143.0 | 149.4 | 155.0 | 164.8 | 180.2 | 200.5 | 442.8 |
| dn's width (ps) | 134.5 | 130.4 | 128.4 | 126.5 | 125.2 | 124.4 | 123.3 |

**Cause.** The flop's nodes were still settling when the reset came. y fell through the two
3 µm devices of its stack against a heavy node (the reset gate's 5 µm pmos among it, whose drain
rises just then), and was still at 0.12 V 30 ps after its crossing. `a` followed with a long tail
and stood at 1.12 V at the reset against 1.22 V in the flop that had waited, and `b` (through the
transmission gate) at 1.04 V against 1.22 V. The release then started from a lower level and
reached the outputs about 10 ps sooner.

**Tried.** A reset acting on `a` directly (a = nor(y, rst)) gave a dead zone: rst rises some 30 ps
after `a`, before it has swung, and no charge reached vctrl within +-40 ps of skew. A reset on the
output node must therefore come later than the whole output chain, which is the longer reset
with a faster chain. Steps in the hand deck at tt (7 skews, the gain as the pfdcp bench forms
it):

| step | gain | zero (ps) | dn's width at zero skew (ps) |
|---|---|---|---|
| as merged | 1.379 | 7.27 | 134.5 |
| a = nor(y, rst) | dead zone | | |
| `a`'s inverter 6 / 1.5 µm, transmission gate doubled | 1.216 | 3.42 | 185.2 |
| the same, `a`'s nmos 3 µm | 1.216 | 2.04 | 153.5 |
| y's stack 5 µm | 1.168 | 1.93 | 172.8 |
| P3 6 µm, rdly 0.5 kOhm | 1.187 | 2.69 | 151.5 |
| transmission gate back to 2.4 / 0.9 µm | 1.185 | 10.32 | 153.1 |
| 2 fF more on fbk | 1.177 | 7.10 | |

The doubled transmission gate had moved qn 12 ps ahead of q at both edges, so the pump's switch
pairs no longer switched together and the zero moved by 8 ps. With the gate at its old size the
pairs switch within 1.2 ps of each other, as before.

**Fix.** y's stack at 5 µm, P3 at 6 µm, `a`'s inverter at 6 / 3 µm and rdly at 0.5 kOhm.
The lower gain spreads the pump's own charge at zero error (-3.4 fC a cycle in the hand deck)
over more skew, and the offset went to +6.6 ps at ss and +5.2 ps at ff. A 2 fF MIM capacitor on
fbk delays fb's flop by about 3 ps and brings the offset back inside +-5 ps.

Attempts in the pfdcp bench (`signoff sim signoff/fumarole.toml pfdcp --corner C`):

| attempt | change | corner | gain_ratio | offset_ps | icp_far (uA) |
|---|---|---|---|---|---|
| before | as merged | tt | 1.3418 | -1.5198 | 201.63 |
| 1 | faster chain, rdly 0.5 kOhm | tt | 1.1448 | +1.4586 | 193.70 |
| 1 | | ss | 1.0542 | +6.5735 | 165.09 |
| 1 | | ff | 1.1252 | +5.2304 | 224.12 |
| 2 | the same with 2 fF on fbk | tt | 1.1374 | -1.9879 | 193.69 |
| 2 | | ss | 1.0910 | +0.9898 | 164.97 |
| 2 | | ff | 1.1325 | +3.1662 | 223.99 |

**Consequences.** The reset pulse is longer, because the output chain must finish before the
release. Pulse widths with ref and fb together (the model's reset deck as a hand deck, 20 ps
edges, the pump as load, at each corner's lock voltage):

| corner | as merged (ps) | now (ps) |
|---|---|---|
| tt | 139 | 156 |
| ss | 190 | 216 |
| ff | 104 | 116 |

The ss pulse is above the 200 ps the reset was sized for. A longer pulse only lengthens the
overlap in which both sources run. The cp bench at tt (`signoff sim signoff/fumarole.toml cp
--corner tt`, 1.6 minutes) reads the charge a cycle at zero skew as -3.42 fC against -3.83 fC
before (doc/cp.md), the first-cycle change after en as 0.68 fC against 0.67 fC, and vctrl's move
as 7.96 mV against 8.9 mV. The far slope (icp_far) fell by 4% at tt with the longer pulses.
The static offset of the loop moves with this change, so the loop deck's stated start must be
measured again.

The cycles bench at tt (`signoff sim signoff/fumarole.toml cycles --corner tt`, 22.1 CPU
minutes) reads ratio 32 and correction 1.003 against 1.148 before (doc/cycles.md), with lag
50.36 ps, band 6 and vlock 0.5020 V as before. The first and last of the ten periods take 9.28 and
9.73 fC, where the periods took 10.7 to 12.1 fC before: the lower gain near zero error. ss and ff of the cp and cycles benches were not
run on this change.

**Seen again, after the count gate.** In the CI rehearsal of 25a8658 the pfdcp bench read
gain_ratio 1.136 / 1.087 / 1.209 and offset_ps -2.84 / -0.17 / +2.52 at tt / ss / ff. Between the
runs above and that one, the feedback chain's last stages (which drive fb in the bench) gained the
count gate, so fb now drives one inverter ahead of the fb/4 stages. The ff gain is 0.009 over the
goal. The cause of the change is not found: a pfdcp run at ff with the former chain and the
present one, side by side, would show whether the gate's load moves it.

**Cause of the ff miss: the fit's window.** The bench fitted the zero and slope to the cycles
within 22 ps of the crossing. With the zero at +2.52 ps at ff only the −5 and +10 ps groups fell
inside it (−20 ps was 22.58 ps away and +25 ps 22.15 ps), so the slope came from two groups on the
steepest part of the curve. Fitting −5, +10 and +25 ps on the same record gives 1.133. The model
bench's pump fit ran through the same function and had the same artefact: at tt the groups at −5
and +10 ps read 1.087, and with −20 ps added 1.169, some 4% of the bandwidth. Which groups fell
inside the span depended on where the zero landed, so the figure moved with the offset. These
readings of the records are those of design review C14; they were not rerun here.

**Fix.** A coarse pass finds the zero, and a fine pass places five groups at −20 to +20 ps
symmetric about it. Every fine cycle enters one straight-line fit, so the window is the same at
every corner. The slope is now quoted against the pump's DC current at the lock voltage (the mean
of up and down, each switch pair held on), which the bench measures in its own operating points.
The ratio to the ±300 ps slope is still printed as far_ratio. The model's pump fit
(model/fit.py) takes the same measurement, and scales the pump's currents by gain_ratio.

The pfdcp bench on branch wt/measures at a55c2d0 (doc/pfd.md):

| corner | gain_ratio | far_ratio | offset_ps |
|---|---|---|---|
| tt | 1.019 | 1.049 | −4.125 |
| ss | 1.087 | 1.105 | −1.579 |
| ff | 1.075 | 1.102 | +2.127 |

The goal of 1.0-1.2 is met at every corner. The far slope is 2.9% (tt), 1.6% (ss) and 2.4% (ff)
below the DC current, so far_ratio is the larger of the two. The offset at tt moved from −2.84 ps
to −4.13 ps with the wider window, since the curve is steeper on the early side of the zero.
