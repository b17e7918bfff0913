# fumarole-clock: interfaces between the cells

The electrical contract that every cell of `cells/` keeps, so that blocks designed apart work
together in `top/`. Ports and their order are those of the architecture's table of leaf blocks
(Architecture, "Leaf blocks"); this page adds levels, bias units and loads.

## Supplies

| net | value | who |
|---|---|---|
| vcc | 2.5 V ±5% (2.375 at ss, 2.625 at ff) | HBT and CML: vco, cml_div2, div3, outbuf, cml2cmos input stage, bias reference |
| vdd | 1.2 V ±5% (1.14 at ss, 1.26 at ff) | CMOS: pfd, cp, vwin, tspc_div2, retime, bias core, logic |
| gnd | 0 V | all; every HBT's `bn` (substrate) and every MOS bulk of an nmos |

Benches take vdd as `{vdd}` and vcc as `{vcc}`; no bench fixes either.

## The CML unit (R4: swing held by a replica)

Every CML stage is built of *units*:

- **unit load**: `rppd w=1u l=2u` (about 584 Ω at tt, 27 °C);
- **unit tail**: `npn13G2 Nx=1`, base at `vbn_cml`, emitter to gnd through `rppd w=1u l=0.5u`;
- a stage of k units: tail `npn13G2 Nx=k` with emitter `rppd w=1u l=0.5u m=k` (k ≤ 8; more as
  parallel devices), loads `rppd w=1u l=2u` with `m=k`, so its swing is that of the unit.

The bias cell sets `vbn_cml` so that the unit tail's current across a unit load drops 300 mV
(about 0.51 mA; `vbn_cml` ≈ 0.94 V at tt, 27 °C). So every CML swing is 300 mV per side
(600 mVppd) at every corner and temperature, whatever the resistors' spread. `vbn_cml` at 0 V
turns every tail off (standby). A cell that wants a different current changes k, never the level.

Stages that need less than a unit are built of *slices* of a scaled replica in the bias cell,
each an `npn13G2 Nx=1` with its own emitter rppd. The bias cell holds each scaled replica's drop
at the same 300 mV as the unit's, so a stage of n slices with loads of the replica's length and
n times its width swings as a unit does.

| bias port | slice | emitter | replica load | users |
|---|---|---|---|---|
| vbn_div | an eighth of a unit (64 µA at tt) | `rppd w=1u l=6u` | `rppd w=1u l=18u` | cml_div2 #2, #3, #4 (4, 2 and 1 slices) |
| vbn_div6 | a ninth of a unit (57 µA at tt) | `rppd w=1u l=7u` | `rppd w=1u l=20u` | cml_div2 #5 (3 slices) |

## CML signals between cells

Differential, at emitter-follower level: common mode about vcc − 1.0 V (vcc − Vbe − half the
swing), 300 mV per side nominal. Every CML input must work from 300 mVppd differential (the
divider_range row's input) to 800 mVppd. The oscillator's buffer gives ≥ 400 mVppd (vco_swing row).

Emitter followers take their current from unit tails (0.5 mA) or a fraction of one.

## CMOS signals

Full swing 0 to vdd. Logic inputs fixed by a deck are tied to vdd or gnd.

| signal | level | meaning |
|---|---|---|
| rst (fbdiv, tspc_div2, tspc_div2q) | CMOS, active high | held high: the divider sits in a known state; released on a reference edge by `retime` |
| en (pfd, cp, vwin, vco, div3, cml2cmos, outbuf, bias) | CMOS (vdd), active high | low: the block is off, or in cp's case every path to vctrl is open (hold) |
| b0..b3 (vco) | CMOS, b3 the most significant | band code; a higher code adds bank capacitance (lower frequency) |
| sel2 sel3 sel6 (outbuf) | CMOS, one hot | output select |
| up upb dn dnb (pfd to cp) | CMOS, complementary pairs | pump commands |
| preset (cp) | CMOS, active high | pulls vctrl towards vset, slowly, and not from 0 V |
| trim0..trim2 (cp) | CMOS | Icp trim: Icp = I0·(0.6 + 0.2·trim0 + 0.2·trim1 + 0.4·trim2), 0.6–1.4× in steps of 0.2; trim2 alone (code 4) is nominal, I0 = 200 µA |

CMOS cells driven by CML levels (cml2cmos input) shift the level inside the cell.

## Bias currents and voltages (outputs of bias)

| port | what | nominal |
|---|---|---|
| vbn_cml | tail base voltage (above) | ≈ 0.94 V at tt, 27 °C |
| vbn_div, vbn_div6 | base voltages of the eighth- and ninth-unit slices (above) | ≈ 0.88 V at tt, 27 °C |
| icp_ref | current that bias **sinks** from the cp's diode-connected pmos at this node: Icp/10 = Vref/(10 R) with R of the filter's rppd | 20 µA |
| iamp_ref | current that bias **sinks** from the cp's amplifier bias pmos | 10 µA |
| vset | preset voltage of vctrl | 0.6 V |
| vlo, vhi | vwin thresholds (design review case 3: the window must exceed the largest band step) | 0.29 V, 0.91 V |

## Loads

- The oscillator buffer drives cml_div2 #1 and div3 (their input pairs) in parallel.
- outbuf drives the ADC: 150 fF per side, to gnd.
- Estimated wire capacitance, until a block is drawn: 2 fF per 10 µm of estimated route, lumped
  at each net as an ideal capacitor written `Cw_<net> ... ; estimated wire load, N um` in the cell.

## The analog core (top/fumarole.sp)

The level top/fumarole.sp holds the instances of the analog core, their wiring and the few
devices of the vctrl test point. The logic wraps it at the IP level, which is not built yet, so
until then each deck ties the control inputs (fbgate high, en_mon low). Every block takes its
supplies through its own 0 V source, so the loop bench can split the power by block.

| port | level | function |
|---|---|---|
| vcc, vdd, gnd | 2.5 V, 1.2 V, 0 V | supplies |
| ref | CMOS, 245–255 MHz; edges of 100 ps (0–100 %) or faster. ref/4 is a TSPC divider and stops on slower edges when cold. | the reference |
| outp, outn | CML, 150 fF per side | the clock to the ADC |
| b3..b0 | CMOS | band code |
| sel2 sel3 sel6 | CMOS, one hot | output select |
| trim2..trim0 | CMOS | pump trim |
| en_bias, en_vco, en_div, en_div3, en_out, en_cp, en_vwin | CMOS, active high | enables of the bias, the oscillator, the feedback chain with the /2 tap, div3, the output buffer, the PFD and pump (low is hold), and vwin |
| preset | CMOS, active high | pulls vctrl towards vset, slowly, and not from 0 V |
| divrst | CMOS, active high | holds the dividers in reset. retime releases them on a reference edge |
| lo, hi | CMOS | vwin's outputs, to the logic |
| fb | CMOS, 250 MHz | the feedback clock, to the logic |
| fbh, fbq | CMOS | fb/2 and fb/4, the count's state bits |
| clk_q | CMOS | ref/4, the logic's clock |
| vctrl | analog | the control voltage, for benches |
| fbgate | CMOS, active high | passes fb to the fb/4 stages; low freezes fbh and fbq. The logic moves it while fb is low |
| en_mon | CMOS, active high | connects vctrl to vctrl_mon |
| vctrl_mon | analog | vctrl through 10 kΩ and the switch, for a high-impedance DC reading. Open while en_mon is low |

## The vctrl test point

vctrl_mon is vctrl through a 10 kΩ rppd and a switch (subcircuit `vmon` in top/fumarole.sp). The
switch is an nmos pair and a pmos pair in parallel. While en_mon is low the middle node of each
pair is pulled to the far rail, so the device next to vctrl is held below threshold by its own
source voltage, whatever the pin's voltage (doc/notes/vctrl-mon-leakage.md). The pin is meant for
a DC reading into a high input impedance: in the middle of the control range both pairs are weak.

We ran `make vctrl-mon CORNER=C` (benches/vctrl_mon.sp, operating points at −40, 27 and 125 °C,
pin at gnd and at vdd) at tt, ss and ff on e132b96.

| figure | tt | ss | ff |
|---|---|---|---|
| current into vctrl, off, 125 °C, vctrl 0.25 / 0.60 / 0.95 V (pA) | 12.3 / 7.6 / 2.8 | 10.3 / 6.3 / 2.2 | 17.5 / 9.1 / 2.9 |
| current into vctrl, off, 27 °C, largest (pA) | 0.07 | 0.02 | 0.28 |
| resistance vctrl to pin, on, at 0.25 / 0.60 / 0.95 V, 27 °C (kΩ) | 19.9 / 66 / 30.3 | 26.6 / 365 / 36.5 | 16.7 / 29 / 25.1 |
| largest resistance, on, over −40 to 125 °C (kΩ) | 92 (−40 °C, 0.60 V) | 1061 (−40 °C, 0.60 V) | 31 (−40 °C, 0.60 V) |

The current into vctrl does not depend on the pin's voltage. At its largest (17.5 pA at ff,
125 °C) it adds 2% of the 1 nA hold budget to the pump's 0.90 nA (doc/notes/cp-hold-leakage.md).
At ss, −40 °C a reading within 0.1% wants an input resistance of 1 GΩ or more.

