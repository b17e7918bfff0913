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
| en | CMOS, active high | low turns off every tail, the base divider and the varactor's tap ladder |
| tankp, tankn | tank | to the coil |
| outp, outn | CML at emitter-follower level | buffer from the pair's base nodes, in phase with tankp and tankn. Common mode vbb − Vbe, about 1.42 V at tt (vcc − 1.08 V). The swing grows with frequency, since the coil's Rp goes as f² |
| vbn_cml | bias | CML unit tail bias from the bias cell, about 0.94–0.95 V at tt, 27 °C |

## Design

- **Core.** The pair's bases are coupled from the opposite collectors through capacitors (k about
  0.45) and biased at vbb = 0.92·vcc, about vcc − 0.2 V. The base then swings less than the
  collector and the pair stays out of hard saturation. Vbc at the peaks, estimated from the tank
  and buffer swings and not probed directly, runs from about 0.45 V at tt, code 15, to about 0.7 V
  at ff, −40 °C, code 0, which is soft saturation. The amplitude is not regulated (design review
  L6, signoff/pending).
- **Tail.** Ten CML units (doc/interfaces.md), 5.1 mA, as two devices of five since a device takes
  at most eight. The tank swings 1.4–2.3 Vppd with it (the run of this figure is not recorded).
  A tail of eight units left the buffer below 400 mVppd at ss, 125 °C, code 15
  (doc/notes/vco-swing.md).
- **Buffer.** Emitter followers from the base nodes give the k-scaled tank swing at the DC level
  vbb − Vbe. bn follows tankp, so bn drives outp. Each follower has a tail of two units (1.0 mA).
- **Band bank.** For each bit a cap_cmim runs from each tank node to a switch node, a differential
  lv nmos switch sits between the two switch nodes, and rppd pull both to the bit's complement.
  That is 0 V when the bit is on and vdd when it is off, so the off switch sits at Vgs = −vdd with
  its junctions reverse biased. The unit is a 4.2 µm × 4.2 µm cap_cmim with an 8 µm switch. The
  b1..b3 units are 4–7% smaller in area than binary multiples, because the untrimmed weights
  measured 1 : 2.08 : 4.25 : 8.59 (doc/notes/vco-band-plan.md). The off switches' nodes exceed the
  lv rating (design review L5, signoff/pending).
- **Varactor.** Three slices a side of sg13_hv_nmos (rfmode=1). Each gate is AC-coupled to the tank
  through 0.22 pF, about four times the slice's 47 fF, and biased at its own tap. Source and drain
  sit at vctrl and the bulk at gnd. Vgs = tap − vctrl, so raising vctrl empties each slice's
  channel in turn. The three C-V steps, each about 0.3 V wide and centred near Vgs = 0.75 V, fall
  at vctrl of about 0.25, 0.60 and 0.95 V and add to a flat slope over 0.30–0.90 V. The slices are
  17 µm wide to bring Kvco from 269 to about 230 MHz/V at 8 GHz (doc/notes/vco-varactor.md).
- **Tap ladder.** rppd from vcc, 50 µA, off in standby. It gives vt3 ≈ 1.72 V, vt2 ≈ 1.34 V and
  vt1 ≈ 0.98 V at vcc = 2.5 V. The taps are 0.36–0.38 V apart, a little wider than one slice's C-V
  step, so the three steps join without a bulge.
- **Fixed capacitance.** A cap_cmim of 0.37 pF across the tank (0.74 pF a side, since it is
  differential) sets the band centre with the 0.7 nH coil. A side of 15.3 µm left 0.5% to
  band_low at ff, −40 °C, so it is 15.7 µm.

At tt, 27 °C, with vbn_cml from the bias cell, the cell draws 7.4 mA from vcc (18.5 mW): the core's
tail 5.1 mA, the buffer's two tails of two units 2.0 mA, the base divider 0.1 mA and the tap ladder
0.05 mA.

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

These figures come from benches/vco.py run by hand with the real cml_div2 and div3 loads, vbn_cml
from the bias cell's operating point and 16 ns transients. The cell is unchanged since they were
written down with it (commit db1a565). At ss and ff a copy of the bench ran codes 0, 1, 7, 8, 14
and 15 only.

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
and C9). The ratings come from the table runs, which also write the pair's tail node ec, the
first tail's emitter et1, both nodes of every bank switch and the four bits, over the same last
2 ns as the frequency.

| figure | what it is | bound |
|---|---|---|
| switch_v_max | largest voltage between any two terminals of any bank switch (drain and source at its two switch nodes, gate at its bit, bulk at gnd), every code at vctrl 0.25, 0.60 and 0.95 V | ≤ 1.32 V |
| vce_min | least v(tankp) − v(ec) or v(tankn) − v(ec) of the pair over the same runs, with the code and vctrl where it falls (vce_min_code, vce_min_vctrl_v) | ≥ 0.4 V |
| tail_vce_max | largest v(ec) − v(et1) of the tail over the same runs | ≤ 1.6 V |
| startup_gain | small-signal loop gain at the operating point, code 15, vctrl 0.25 V, against the tank's own loss | ≥ 2 |
| kvco_030, kvco_090 | Kvco in MHz/V at vctrl 0.30 and 0.90 V on the band that holds 8.0 GHz | none |
| kvco_ratio | kvco_030 / kvco_090 | 0.82–1.22 |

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

The table below comes from `signoff sim -j 1 signoff/fumarole.toml vco --corner C` on commit
89501b1, one corner at a time, with the bench's own temperatures of −40 and 125 °C. Its start-up
rows are of the first measure, so its tank loss is the tank's with the pair's own loss. The largest
switch voltage and the least Vce fell at code 0 at every point (vctrl 0.95 V, but 0.60 V for the
switch at ss), and the switch voltage was always that of the off bit-3 switch between its gate
and a switch node. The tank's loss and the pair's conductance are those of the gain deck, as
differential resistances.

| figure | tt −40 °C | tt 125 °C | ss −40 °C | ss 125 °C | ff −40 °C | ff 125 °C |
|---|---|---|---|---|---|---|
| switch_v_max | 1.775 V | 1.743 V | 1.621 V | 1.569 V | 1.926 V | 1.904 V |
| vce_min | 0.274 V | 0.263 V | 0.412 V | 0.424 V | 0.183 V | 0.176 V |
| startup_gain, first measure | 1.572 | 1.568 | 1.420 | 1.346 | 1.796 | 1.856 |
| tank loss, code 15 | 75.5 Ω | 138.5 Ω | 73.2 Ω | 132.5 Ω | 81.1 Ω | 148.8 Ω |
| pair, code 15 | −48.1 Ω | −88.4 Ω | −51.6 Ω | −98.4 Ω | −45.1 Ω | −80.2 Ω |

All three rows fail but vce_min at ss. The attempts at both (a lower off level for the switches, a
larger tail, a stronger base coupling) are in doc/notes/vco-switch-rating.md and
doc/notes/vco-startup-gain.md. The bench took 24.4, 23.6 and 27.5 CPU minutes at tt, ss and ff
for its two temperatures (12–14 minutes a temperature, one ngspice at a time on this machine,
beside other runs). Each table run took 10.7 s of CPU with the probes and 12.1 s without
them (code 0, vctrl 0.95 V, tt, 27 °C, by hand), since the probed deck saves only the vectors it
writes. The gain deck adds about 5 s.

The bench's present figures, from `signoff sim -j 1 signoff/fumarole.toml vco --corner C --at
temp=T` on commit 8519e4d, are below. The two runs took 3.2 and 4.2 CPU minutes. The start-up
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

- The bands span less than 2 steps at tt, and Kvco is 205 against 230 MHz/V. Slices of about 19 µm
  are estimated to give both, which has not been run (doc/notes/vco-varactor.md).
- The buffer exceeds the 800 mVppd that doc/interfaces.md names for CML inputs at the high codes'
  frequencies, with up to 1.04 Vppd at tt and 1.14 Vppd at ff, −40 °C.
- The bank switches exceed 1.32 V at every corner, the pair's Vce falls below 0.4 V at tt and ff,
  and the start-up gain against the tank's own loss is 1.580 at ss 125 °C (design review L5 and
  L6, the tables above).
- The varactor's slope tilts with vcc, so kvco_ratio is 1.346 at ss 125 °C (design review C9).
- The hand runs above did not measure phase noise, mismatch, tt and ss at −40 °C, tt and ff at
  125 °C, or the pair's Vbc at its peaks.
