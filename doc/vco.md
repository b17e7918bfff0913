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

## Short of the design targets

- The bands span less than 2 steps at tt, and Kvco is 205 against 230 MHz/V. Slices of about 19 µm
  are estimated to give both, which has not been run (doc/notes/vco-varactor.md).
- The buffer exceeds the 800 mVppd that doc/interfaces.md names for CML inputs at the high codes'
  frequencies, with up to 1.04 Vppd at tt and 1.14 Vppd at ff, −40 °C.
- The hand runs above did not measure phase noise, mismatch, tt and ss at −40 °C, tt and ff at
  125 °C, or the pair's Vbc at its peaks.
