# Oscillator

The oscillator (cells/vco.sp) is an npn13G2 cross-coupled LC oscillator with a 4-bit cap_cmim band
bank, a staggered MOS varactor and an emitter-follower buffer. The coil (top/coil.sp, 0.7 nH
differential, Q of 10 at 8 GHz) connects to tankp and tankn outside the cell, with its centre tap
at vcc.

| port | level | function |
|---|---|---|
| vcc, vdd, gnd | 2.5 V, 1.2 V, 0 V | supplies. vdd feeds CMOS inverters only and carries no static current |
| vctrl | 0.25–0.95 V | a higher vctrl gives less varactor capacitance and a higher frequency (Kvco > 0). Its load is the varactors' source and drain (junctions and channel), with no DC current but leakage |
| b3..b0 | CMOS, b3 the most significant | band code. A higher code adds bank capacitance and lowers the frequency by about 1% a code at 8 GHz |
| en | CMOS, active high | low turns off every tail, the base ladder, the bank's level ladder and the varactor's tap ladder, and holds the amplitude loop's output oo at vdd |
| tankp, tankn | tank | to the coil |
| outp, outn | CML at emitter-follower level | buffer coupled from the pair's base nodes, in phase with tankp and tankn. Common mode vbo − Vbe, about 1.42 V at tt (vcc − 1.08 V). The swing follows the base swing, which the amplitude loop holds |
| vbn_cml | bias | CML unit tail bias from the bias cell, about 0.94–0.95 V at tt, 27 °C. It biases the buffer's tails and the amplitude loop's current sinks |
| itap | bias, current in | the varactor's tap ladder current from the bias cell's reference (leg XPt, 2.5 I), 44–56 µA over the corners run. The top tap sits at this port |

## Design

- **Core.** The pair's bases are coupled from the opposite collectors through 6.1 µm cap_cmim
  (k of 0.44 at ss 125 °C in the gain deck) and biased at vbb = 0.84·vcc from an rppd ladder
  (1.0, 1.0 and 10.5 kΩ, 0.2 mA, cut by en) that also gives the buffer's level vbo = 0.92·vcc.
  With the bases 0.2 V under the buffer's level the collector's trough stays at least 0.4 V above
  the emitters at the settled swing. The pair's emitters (ep) join the tail's collectors (ec)
  through rce, 50 Ω, which holds the tail's Vce under 1.6 V at ff, 125 °C.
- **Tail.** Sixteen CML units in two devices of eight. A pmos mirror feeds a fixed current (about
  0.3 mA) to the diode-connected reference at vbt, and mdiv, driven by the amplitude loop's output
  oo, takes part of it away. The tail therefore runs at its full 7.5 mA (tt, 27 °C) while the
  swing builds and can never exceed that current.
- **Amplitude loop.** Two followers on the bases charge vpk to the upper peak. A replica follower
  sits at the bases' mean (bcm, two 21 kΩ from bp and bn), and a 5 kΩ-tailed hv nmos amplifier
  compares vpk less a drop across rpk (4.3 kΩ) with it. Its output oo carries 1.9 pF, the loop's
  dominant pole, and drives mdiv. In standby oo is held at vdd, so that each start begins with a
  small tail and a large error and the amplifier slews oo down.
- **Set point.** The drop falls with temperature, about −0.22 mV/K from 0.15 V at 27 °C, because
  the detector's gain from swing to drop falls as it warms. About 30 µA of the bleed is half a
  Vbe over 13 kΩ (Qvb, its base at 1.5·Vbe from the multiplier Qm) and 11 µA comes from vbf (Qpk).
  The settled tank swing then holds within a few percent from −40 to 125 °C at every corner
  (doc/notes/vco-set-point.md).
- **Buffer.** Emitter followers, their bases coupled from bp and bn through 0.15 pF and biased at
  vbo through 5 kΩ, give the base swing at the DC level vbo − Vbe. bn follows tankp, so bn drives
  outp. Each follower has a tail of two units (1.0 mA) on the gated copy of vbn_cml (vbf),
  drawn as two separate Nx=1 devices with their own emitter resistors, because the tails' current
  mismatch sets div3's clock duty (doc/notes/div3-duty-extraction.md).
- **Band bank.** For each bit a cap_cmim runs from each tank node to a switch node, a differential
  lv nmos switch sits between the two switch nodes, and rppd pull both to the bit's complement.
  The complement inverters run between voff and von, an rppd ladder off vdd (21 kΩ, 17.5 kΩ and
  3.5 kΩ, 28 µA, cut by en). An off switch's nodes therefore sit at vdd/2 and an on switch's at
  about 0.1 V, which keeps every terminal pair within 1.32 V with the settled swing on the nodes.
  The unit is a 4.2 µm × 4.2 µm cap_cmim with an 8 µm switch, and the b1..b3 units are 4–7%
  smaller in area than binary multiples (doc/notes/vco-band-plan.md).
- **Varactor.** Three slices a side of sg13_hv_nmos (rfmode=1). Each gate is AC-coupled to the tank
  through 0.22 pF and biased at its own tap. Source and drain sit at vctrl and the bulk at gnd, so
  raising vctrl empties each slice's channel in turn, and the three C-V steps add to a flat slope
  over 0.30–0.90 V.
- **Tap ladder.** The itap current runs down rppd of 7.6, 7.2 and 4.1 kΩ to a diode-connected
  sg13_hv_nmos (40 µm / 0.45 µm) and the en switch. The resistor drops follow the bias
  reference, not vcc, and the diode moves every tap with the slices' threshold over process and
  temperature. At tt, 27 °C the taps are 1.69, 1.33 and 0.98 V.
- **Fixed capacitance.** A cap_cmim of 0.37 pF across the tank sets the band centre with the
  0.7 nH coil (doc/notes/vco-band-plan.md).

The wire loads are estimates, since the block is not drawn.

## Coil

top/coil.sp is a pi model of the tank coil, not a drawn cell. p and n go to tankp and tankn, and
the centre tap ct is tied to vcc at the top level, where it carries the pair's 5.1 mA of DC.

| element | value | reason |
|---|---|---|
| L, each half | 0.35 nH | 0.7 nH differential. There is no mutual term, so the halves add to the differential value |
| R, each half | 1.759 Ω | ω·(L/2)/Q at 8.0 GHz = 2π·8e9·0.35e-9/10, so Q is 10 at 8 GHz |
| C, p and n to ground | 30 fF | the winding's capacitance to substrate, an estimate for a coil of this size on top metal |

At 8.0 GHz 0.7 nH needs 0.57 pF differential, 1.13 pF a side. The oscillator's own capacitance
(pair, buffer, varactor, off bank switches, wires and the coil's ports) is about 0.33 pF a side,
and the bank (22 fF a side per LSB for steps of about 1%) and the varactor add to it, so a fixed
cap_cmim of only 0.37 pF differential sets the centre. A 0.5 nH coil, the first cut, would have
needed about 1 pF a side of fixed capacitor (doc/notes/vco-band-plan.md). We took 0.7 nH, the top
of the 0.4–0.7 nH range, for its larger parallel loss resistance, Rp = Q·ω·L = 352 Ω
differential. With it the tail's 5.1 mA gives 1.6–2.4 Vppd across the tank at tt (benches/vco.py).
The coil's Q rises as f across the band, as a series-R coil's does, and Rp as f².

## Measured figures

These figures belong to the cell before the amplitude loop (commit db1a565, a fixed tail of ten
units). They come from benches/vco.py run by hand with the real cml_div2 and div3 loads, vbn_cml
from the bias cell's operating point and 16 ns transients. At ss and ff a copy of the bench ran
codes 0, 1, 7, 8, 14 and 15 only. The present cell's figures are under "Results of the vco bench".

| figure | tt, 27 °C | ss, 125 °C | ff, −40 °C |
|---|---|---|---|
| frequency, codes run | 7.357–8.635 GHz | 7.062–8.307 GHz | 7.691–8.974 GHz |
| overlap of adjacent bands | 0.75 step at the least | 0.59–0.70 step | 0.77–0.97 step |
| buffer swing | 704–1035 mVppd | 456–762 mVppd | 925–1142 mVppd |
| vcc current | 7.37–7.40 mA | 6.25 mA | 8.42 mA |

At tt the steps run smoothly from 93 MHz (code 0 to 1) to 63 MHz (14 to 15), and each band spans
1.75–1.86 steps over vctrl of 0.25–0.95 V. Kvco is 205 MHz/V at 8.0 GHz (code 6, vctrl 0.43 V), the
largest step is 0.40 V of vctrl, and the drift is −15 ppm/K (from 17 and 37 °C). In standby (en
low, vbn_cml at 0 V, operating point) the cell draws 0.06 µW at ff 125 °C and 3 pA flows into
vctrl.

The signoff vco bench has since run every corner at −40 and 125 °C. Its band, overlap and swing
figures are in the README (Results).

## Ratings, start-up gain and Kvco slope

The vco bench prints these figures at every corner and temperature it runs (design review L5, L6
and C9). The ratings come from the table runs, which also write the pair's emitters ep and bases,
the tail node ec, the first tail's emitter et1, the detector's vpd and er, both nodes of every bank
switch and the four bits, over the same last 2 ns as the frequency.

| figure | what it is | bound |
|---|---|---|
| switch_v_max | largest voltage between any two terminals of any bank switch (drain and source at its two switch nodes, gate at its bit, bulk at gnd), every code at vctrl 0.25, 0.60 and 0.95 V | ≤ 1.32 V |
| vce_min | least v(tankp) − v(ep) or v(tankn) − v(ep) of the pair (ep its emitters, above rce) over the same runs, with the code and vctrl where it falls (vce_min_code, vce_min_vctrl_v) | ≥ 0.4 V |
| vce_max, vbc_max | the pair's largest v(tank) − v(ep) and largest v(bp) − v(tankp) or v(bn) − v(tankn) (forward positive) over the same runs | none (printed) |
| tail_vce_max | largest v(ec) − v(et1) of the tail over the same runs | ≤ 1.6 V |
| startup_gain | small-signal loop gain at the operating point, code 15, vctrl 0.25 V, against the tank's own loss | ≥ 2 |
| kvco_030, kvco_090 | Kvco in MHz/V at vctrl 0.30 and 0.90 V on the band that holds 8.0 GHz | none |
| kvco_ratio | kvco_030 / kvco_090 | 0.82–1.22 |
| rest_error_mv | the largest detector error of the table's runs, each at its own rest | ≤ 2 mV by the search |
| tank_rest_mvppd | tank swing at code 8, 0.60 V, to compare the set point over temperature | none (printed) |

The lv MOS devices are the thin-oxide devices for 1.2 V logic (the kit's README, "SG13G2 Process
Node"). We hold every terminal pair to 1.32 V, the 1.2 V supply plus 10%, which is also the
highest supply at which the kit characterises its 1.2 V standard cells
(libs.ref/sg13g2_stdcell/doc, the fast 1.32 V, −40 °C corner). The lv model card gives 1.5 V as its
"Maximum drain-source voltage" (libs.tech/ngspice/models/cornerMOSlv.lib, header of the lv
models), which bounds the model's fit and is not a reliability rating. The kit's process
specification (libs.doc/doc/SG13G2_os_process_spec.pdf) could not be read on this machine, since
its text has no character map, so 1.32 V has not been checked against it.

The Vce floor of 0.4 V is the bottom of the range over which the kit fits the npn13G2 model
("Valid range for model ... vce: (0.4 - 2.0) V", header of the VBIC model in
libs.tech/ngspice/models/sg13g2_hbt_mod.lib). At the pair's peak current Vbe is about 0.9 V, so
0.4 V of Vce puts the collector junction near 0.5 V forward, where it starts to conduct and the
device saturates. The tail's ceiling of 1.6 V is the npn13G2 model card's "Maximum
collector-to-emitter voltage". The two tail devices are alike, so the bench probes the first.

Kvco at 0.30 and 0.90 V is the slope of the quadratic through the band's three table points, so
it needs no runs of its own. Note that the chord over 0.25–0.60 V is the quadratic's slope at
0.425 V, so the ratio at 0.30 and 0.90 V tilts further than the ratio of the two chords.

The start-up gain comes from two decks of its own (startup.sp and startup_tank.sp in the bench's
folder). Both hold the oscillator, the coil and the bench's loads at code 15 and vctrl 0.25 V, the
lowest frequency and so the smallest coil Rp, with no kick, and drive 1 A of AC across the tank
over ±15% of the table run's frequency at the operating point. The first reads the differential
admittance Y = 1 / v(tankp, tankn) of the whole cell and the base coupling
k = v(bp, bn) / v(tankn, tankp). The second holds a copy of the cell without its core, that is
without the npn13G2 devices whose collectors are tank nodes and the devices from a tank node to
their bases (the coupling capacitors). Its Re Y is the tank's own loss G_tank (coil, bank,
varactor, fixed capacitor and wires). At the resonance of the first deck (Im Y rising through
zero) the gain is 1 − Re Y / G_tank, with G_tank read at the same frequency. It is 1 at the
threshold of oscillation. The pair's own losses (base and emitter resistance, diffusion
capacitance) and the buffer's load on the bases count against the pair, not the tank. The first
version of the bench counted them as tank loss and printed 1.346 at ss 125 °C, where the tank
alone gives 1.580 (design review C7, doc/notes/vco-startup-gain.md).

## Results of the vco bench

The bench (benches/vco.py) reads every table point at its own amplitude loop's rest. Each point's
transient starts oo at a guess carried on from the codes before it, and a point whose detector
error (v(vpd) − v(er), its mean over the measured window) exceeds 2 mV is run again at a secant
step, so that its swing lies within about 1% of the settled one. The Kvco runs and the other
temperature's drift runs are settled the same way. The loop and cycles benches still start oo at
the rest of code 8, 0.60 V. The rows below come from `signoff sim signoff/fumarole.toml vco
--corner C --at temp=T` on commit 8201cb3, three runs at a time beside other work on the host.
Every row of the bench is met at all six points.

| figure | tt −40 °C | tt 125 °C | ss −40 °C | ss 125 °C | ff −40 °C | ff 125 °C |
|---|---|---|---|---|---|---|
| band_low (f_low_ghz) | 7.352 GHz | 7.350 GHz | 7.051 GHz | 7.050 GHz | 7.695 GHz | 7.694 GHz |
| band_high (f_high_ghz) | 8.605 GHz | 8.588 GHz | 8.272 GHz | 8.251 GHz | 8.978 GHz | 8.965 GHz |
| band_overlap (overlap_steps) | 0.900 | 0.831 | 0.702 | 0.620 | 1.002 | 0.971 |
| vco_swing (swing_mvppd) | 745 mVppd | 702 mVppd | 737 mVppd | 680 mVppd | 765 mVppd | 722 mVppd |
| switch_v_max | 1.200 V | 1.200 V | 1.140 V | 1.140 V | 1.260 V | 1.260 V |
| vce_min (code 0, 0.25 V at every point) | 0.621 V | 0.517 V | 0.639 V | 0.551 V | 0.565 V | 0.465 V |
| vce_max, the pair's largest | 1.535 V | 1.414 V | 1.502 V | 1.453 V | 1.559 V | 1.415 V |
| vbc_max, the pair's largest | 0.316 V | 0.289 V | 0.313 V | 0.274 V | 0.358 V | 0.327 V |
| tail_vce_max | 1.153 V | 1.300 V | 1.043 V | 1.152 V | 1.280 V | 1.435 V |
| startup_gain | 4.00 | 3.00 | 3.09 | 2.30 | 5.27 | 3.86 |
| k at code 15, 0.25 V | 0.453 | 0.432 | 0.468 | 0.446 | 0.434 | 0.416 |
| kvco_mhz_per_v (band8g) | 232 (6) | 221 (6) | 233 (2) | 217 (2) | 227 (11) | 219 (11) |
| kvco_ratio | 1.046 | 1.032 | 1.076 | 1.018 | 0.974 | 0.995 |
| drift_ppm_per_k | −6.19 | −6.52 | −10.32 | −10.95 | −3.05 | −3.14 |
| tank swing, code 8, 0.60 V (tank_rest_mvppd) | 1596 mVppd | 1567 mVppd | 1559 mVppd | 1543 mVppd | 1700 mVppd | 1657 mVppd |
| tank swing, every point | 1578–1793 mVppd | 1554–1702 mVppd | 1554–1639 mVppd | 1524–1599 mVppd | 1628–1966 mVppd | 1598–1858 mVppd |
| oo at rest, every point | 1.035–1.100 V | 1.012–1.124 V | 1.003–1.104 V | 0.892–1.090 V | 1.035–1.085 V | 1.057–1.137 V |
| largest detector error (rest_error_mv) | 1.98 mV | 1.99 mV | 1.93 mV | 1.98 mV | 1.98 mV | 2.00 mV |
| runs for the 48 table points | 68 | 66 | 59 | 60 | 68 | 61 |

The least Vce falls at code 0, vctrl 0.25 V everywhere, where the swing is largest. The pair's
largest Vce (1.559 V at ff −40 °C, code 15) stays under the npn13G2's 1.6 V without a row of its
own. From −40 to 125 °C each point's tank swing changes by −6.4% to −1.0% of its mean at ff,
−5.2% to −0.4% at tt and −3.1% to +0.4% at ss, so every point lies within ±3.2% of the mean of
its two ends (vco_table.csv of each run). The same bench at 27 °C (`--at temp=27` on caa7938,
the cell of 8201cb3 with its lines reordered) puts every point within ±2.6% of the middle of its
three temperatures at tt, ±3.2% at ff and ±1.6% at ss, with tank_rest_mvppd 1584, 1680 and
1555 mVppd, vce_min 0.579, 0.528 and 0.597 V and startup_gain 3.58, 4.67 and 2.77 (ss on
4532eca, the same cell).

The whole loop still counts 32 with this cell. The cycles bench at tt (`signoff sim
signoff/fumarole.toml cycles --corner tt`, commit 8201cb3) found oo's rest at 1.063 V (code 8,
0.60 V), band 6 at 0.603 V and Kvco 217 MHz/V, and met cycles_ratio (32) and cycles_correction
(1.107) in 7.3 CPU minutes. The loop bench at tt (`signoff sim signoff/fumarole.toml loop
--corner tt`, commit 8201cb3, 36.6 CPU minutes) locked band 6 at 0.683 V and met power
(45.72 mW, the oscillator 17.42 mW of it), lock_freq (0.634 ppm) and lock_phase (2.864 ps).
Both benches still start the amplitude loop at code 8's rest.

The settled table costs 59–68 runs for 48 points, and a whole temperature 71–80 decks against
about 59 before (bias, table, Kvco, drift and the two gain decks). Each run took 6.2–6.6 minutes of
wall at 125 °C with three at a time on a loaded host.

Every run takes KLU. On a table deck of ade492d (ff, 125 °C, code 0, 0.60 V, 16 ns) KLU and
the default solver took the same 6,430 points and 23,391 iterations and gave the same frequency,
and KLU cost 0.62 of the default solver's CPU, as a median of three pairs run in turn
(note "loop: the solver of the whole-loop decks", part "The cycles and vco benches keep KLU").

## Amplitude loop settling

benches/vco_amp.sp (`make vco-amp CORNER=ss TEMP=125`) raises en at 5 ns on the bias cell and the
oscillator together, both from standby, at the corner's own supplies, code 15, vctrl 0.25 V, and
steps the set swing by about 4% at 650 ns. The figures below are from that run at ss, 125 °C
(deck of 58c09ee, cell of 8201cb3, 800 ns in about 15 minutes of one ngspice).

| time after en | 95 ns | 120 ns | 145 ns | 195 ns | 245 ns | 295 ns | 345 ns | 495 ns | 645 ns |
|---|---|---|---|---|---|---|---|---|---|
| tank swing | 0 | 1.523 Vppd | 1.461 Vppd | 1.469 Vppd | 1.491 Vppd | 1.504 Vppd | 1.512 Vppd | 1.519 Vppd | 1.519 Vppd |
| oo | 0.973 V | 0.954 V | 0.944 V | 0.926 V | 0.914 V | 0.909 V | 0.905 V | 0.903 V | 0.902 V |
| detector error | 216 mV | −2.0 mV | −9.0 mV | −6.6 mV | −3.6 mV | −1.8 mV | −0.8 mV | +0.05 mV | +0.15 mV |

- vbn_cml reaches 1% of its final 0.867 V 99 ns after en, and the tail has no current before, so
  the oscillation starts only then.
- The swing lies within 1% of its settled 1.519 Vppd from 294 ns after en, 6 ns inside the
  0.3 µs that the wake allows. The first 25 ns overshoot to 1.52 Vppd, and the last 3% closes
  slowly, with an error of a few mV, because at this corner oo rests near mdiv's threshold and
  the error moves only 0.27 mV per mV of oo (about 0.9 at ff, 125 °C, code 0).
- After the step oo rises and overshoots by 2.0% (oo_overshoot 0.0199), which reads as a damping
  of about 0.8.
- The same deck at tt, 27 °C (`make vco-amp CORNER=tt TEMP=27`, same commits) has vbn_cml within
  1% 64 ns after en and the swing within 1% of its settled 1.566 Vppd 158 ns after en, with an
  overshoot of 0.12% after the step.

The settled 1.519 Vppd lies 2.2% under what the vco bench's 4.5 ns run gives at the same oo
(1.553 Vppd at 0.9025 V, hand run of the bench's deck), and the bench's rest at this point reads
1.579 Vppd at oo 0.892 V. The detector's reading therefore moves by about 6 mV between the first
nanoseconds and the settled state, which the bench does not see. It is not the pair's or the
tail's self-heating, and its node has not been found (doc/notes/vco-wake-amplitude.md).

The first version of the deck (code 7, vctrl 0.60 V, vbn_cml and itap held at their tt values)
gave 1.50 Vppd within 1% 245 ns after en at tt, 27 °C, on the cell before the pair's bases came
down.

## Tap ladder

Kvco at 0.30 V against 0.90 V, from hand runs of the bench's deck at the 8 GHz band (vctrl 0.25,
0.35, 0.85 and 0.95 V, 3.5 ns), against 0.82–1.22:

| corner | band | Kvco(0.30) | Kvco(0.90) | ratio |
|---|---|---|---|---|
| tt, 27 °C | 6 | 185 MHz/V | 182 MHz/V | 1.02 (diode 10 µm) |
| ss, −40 °C | 3 | 185 MHz/V | 166 MHz/V | 1.12 |
| ff, 125 °C | 11 | 163 MHz/V | 176 MHz/V | 0.93 |

With a 10 µm diode the two outer corners gave 1.21 and 0.85, and with the ladder on vcc (design
review C9) 1.40 and 0.73.

The first figures of the new measures, from `signoff sim -j 1 signoff/fumarole.toml vco --corner C --at
temp=T` on commit 8519e4d (the cell before the amplitude loop, ten tail units, bank and ladder on
vdd and vcc), are below. The two runs took 3.2 and 4.2 CPU minutes. The start-up
rows give the two gain decks at code 15, vctrl 0.25 V, as differential resistances.

| figure | ss 125 °C | tt −40 °C |
|---|---|---|
| switch_v_max | 1.569 V | 1.775 V |
| vce_min | 0.424 V | 0.274 V |
| tail_vce_max | 1.426 V (code 0, 0.60 V) | 1.579 V (code 0, 0.60 V) |
| startup_gain | 1.580 | 2.916 |
| tank alone | 222.0 Ω at 7.073 GHz | 253.3 Ω at 7.376 GHz |
| Re Y with the core | −383.1 Ω | −132.2 Ω |
| k | 0.397 | 0.407 |
| band that holds 8.0 GHz | code 3, 0.743 V | code 7, 0.742 V |
| kvco_030, kvco_090 | 225.1, 167.3 MHz/V | 206.1, 197.8 MHz/V |
| kvco_ratio | 1.346 | 1.042 |
| drift_ppm_per_k | −19.37 | −18.34 |

startup_gain misses 2 and kvco_ratio misses 1.22 at ss 125 °C. The same bench on 9e18ace, before
these measures, printed 1.346 and −24.72 ppm/K (from 115 and 135 °C) there.

## Drift

drift_ppm_per_k is the frequency change of the band that holds 8.0 GHz from −40 to 125 °C, the
ends of the model's range, divided by 165 K and by the mean of the two frequencies. Both are read
at the band's lock voltage (vlock8g_v of the run's own temperature) on the quadratic through the
band's three table points at each end. signoff runs the two temperatures apart, so each run also
runs the other end's three table decks of that band (drift_c*_m40C or drift_c*_125C in its
folder), the same decks as that end's own table runs. Until 8519e4d the drift came from two runs
at T ± 10 K, that is at −50 and 135 °C, outside the model's range (design review C10).

At ss the band (code 3, 0.743 V) runs at 8.0228 GHz at −40 °C and 7.9972 GHz at 125 °C, and at
tt (code 7, 0.742 V) at 7.9969 and 7.9727 GHz. That is 24–26 MHz or 3000–3200 ppm, some 0.12 V
of vctrl, well under one band step.

## Short of the design targets

- Kvco at the 8 GHz band is 217–233 MHz/V against 230 MHz/V (vco bench, six points above).
  Slices of about 19 µm are estimated to close it, which has not been run
  (doc/notes/vco-varactor.md).
- The settled swing spans 1.52 Vppd (ss, 125 °C) to 1.97 Vppd (ff, −40 °C, code 0) over every
  code and corner rather than 1.7 Vppd everywhere. It is largest at code 0, where the coil's Rp
  is highest, although the detector's error is within 2 mV at every point. We have not separated
  the causes.
- With the bias cell started from en, the amplitude settles within 1% 294 ns after en at ss,
  125 °C, code 15, against 0.3 µs. No other corner has been run from en with the bias cell.
- The vco bench's short runs read the swing about 2% above the settled one at ss 125 °C, code 15
  (above). Its rows are read there.
- The loop's phase margin is inferred from its step response, not from a broken-loop .ac, since
  the loop runs through the oscillation.
- Not run: phase noise with the loop, and mismatch of the detector against its replica.
