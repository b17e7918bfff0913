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

The pfdcp bench (`signoff sim signoff/fumarole.toml pfdcp --corner C`) places ref against fb from
the feedback chain's last stages with the pump's vctrl held at the corner's lock voltage. It
prints offset_ps (fb's lag behind ref at which the net charge is zero) and gain_ratio (the charge
slope near zero over the slope at ±300 ps). The goals are ±5 ps and 1.0-1.2. The figures below
are from that bench at each corner on the commit that added this page. Before it, the bench read
gain_ratio 1.342 / 1.349 / 1.268 and offset_ps -1.52 / -2.88 / +2.87 at tt / ss / ff.

| corner | vlock (V) | offset_ps | gain_ratio | icp_far (uA) | CPU (min) |
|---|---|---|---|---|---|
| tt | 0.4265 | -1.988 | 1.137 | 193.7 | 6.5 |
| ss | 0.7431 | +0.990 | 1.091 | 165.0 | 6.0 |
| ff | 0.5649 | +3.166 | 1.133 | 224.0 | 8.8 |

The reset pulse with ref and fb together (hand deck of the model's reset step, 20 ps edges, the
pump as load) is 156 ps at tt, 216 ps at ss and 116 ps at ff.
