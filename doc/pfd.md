# PFD

The PFD (`cells/pfd.sp`) is a tri-state detector of two precharged flops with D = 1. ref and fb
each pass an equal two-inverter buffer, so both flops see edges of the same driver. A rising
edge discharges the flop's node y, and the outputs follow through one inverter (`a`) and a
polarity split: q through an inverter pair, qn through a transmission gate and one inverter, so
that each complementary pair reaches the pump at the same moment. When both y nodes are low,
an OAI gate, an rppd and a 2 fF MIM capacitor raise rst, which restores both flops.

The reset must last longer than the flop's output chain. A flop that has just fired then
releases at the same time after the reset as one that has been waiting, and the charge per
cycle grows with the skew at the pump's own rate (doc/notes/pfd-gain.md). fbk carries 2 fF more
than refk. That delays fb's flop by about 3 ps and centres the pump's own charge at zero error
within the offset goal.

## Ports

| port | direction | description |
|---|---|---|
| vdd, gnd | supply | 1.2 V CMOS supply |
| ref | in | reference clock |
| fb | in | feedback clock from the chain's last TSPC stage |
| en | in | active high; low holds rst high and both outputs low |
| up, upb | out | the pump's up command and its complement |
| dn, dnb | out | the pump's down command and its complement |

## Results

The pfdcp bench (`signoff sim signoff/fumarole.toml pfdcp --corner C`) holds the pump's vctrl at
the corner's lock voltage and drives fb from the feedback chain's last stages. Its runs:

- the pump's DC current: two operating points of the pump alone, one with up's switch pair held
  on by DC levels and one with dn's, the bias currents those of the transient runs and vctrl at
  the lock voltage. icp_dc is the mean of the up and down currents into vctrl.
- fb's edges, with ref quiet.
- a coarse pass: groups of four cycles at ±300 ps and at −60, −30, −10, +10, +30 and +60 ps, the
  first cycle of each group left out. The ±300 ps groups give icp_far. A line through the cycles
  within 35 ps of the crossing gives a first zero.
- a fine pass: five groups of five cycles at −20, −10, 0, +10 and +20 ps about that first zero.
  A straight line through every kept cycle gives offset_ps (its zero) and the slope.

Both passes start with eight cycles at zero skew, which are left out. gain_ratio is the slope over
icp_dc, and far_ratio the slope over icp_far. Because the fine skews follow the zero and every one
of them enters the fit, the window is the same at every corner. The goals are ±5 ps for offset_ps
and 1.0-1.2 for gain_ratio.

Figures from the bench at each corner on branch wt/measures at a55c2d0 (CPU minutes are the
runs' wall time, one ngspice at a time, on a loaded machine):

| corner | vlock (V) | offset_ps | gain_ratio | far_ratio | slope (µA) | icp_dc up / down (µA) | icp_far (µA) | CPU (min) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.4265 | −4.125 | 1.019 | 1.049 | 203.3 | 199.36 / 199.80 | 193.8 | 7.5 |
| ss | 0.7431 | −1.579 | 1.087 | 1.105 | 189.1 | 173.82 / 174.08 | 171.1 | 7.4 |
| ff | 0.5649 | +2.127 | 1.075 | 1.102 | 246.6 | 229.13 / 229.55 | 223.8 | 9.5 |

Every figure meets its goal. The bench before this change fitted the cycles within 22 ps of the
zero and quoted the slope over icp_far. In the CI rehearsal of 25a8658 it read gain_ratio
1.136 / 1.087 / 1.209 and offset_ps −2.84 / −0.17 / +2.52 at tt / ss / ff. The ff figure was the
fit's window and not the circuit (doc/notes/pfd-gain.md).

The charge against skew is not straight near the zero. At tt the fine groups at −22.65, −12.74,
−2.88, +7.12 and +17.06 ps put −3.879, −1.664, +0.344, +2.286 and +4.241 fC on the filter (the
mean of the last four cycles of each group). The slope is 224 µA between the first two groups,
204 µA between the next two and 194-197 µA beyond, so the fitted zero (−4.12 ps) lies 0.45 ps from
the crossing between the two groups that bracket it (−4.57 ps). The offset at tt is close to its
goal. In the loop that offset only moves the locked phase.

The reset pulse with ref and fb together (hand deck of the model's reset step, 20 ps edges, the
pump as load, doc/notes/pfd-gain.md) is 156 ps at tt, 216 ps at ss and 116 ps at ff.
