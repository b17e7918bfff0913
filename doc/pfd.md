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
slope near zero over the slope at ±300 ps). The goals are ±5 ps and 1.0-1.2.

| corner | offset_ps | gain_ratio | run |
|---|---|---|---|
| tt | -2.84 | 1.136 | CI rehearsal of 25a8658 |
| ss | -0.17 | 1.087 | same run |
| ff | +2.52 | 1.209 | same run |
| tt | -1.988 | 1.137 | pfdcp bench on 3ac33b4 (branch wt/pfd), vlock 0.4265 V, 6.5 CPU minutes |
| ss | +0.990 | 1.091 | same commit, vlock 0.7431 V, 6.0 CPU minutes |
| ff | +3.166 | 1.133 | same commit, vlock 0.5649 V, 8.8 CPU minutes |

The runs on 3ac33b4 came before the count gate joined the feedback chain's last stages, which
drive fb in the bench. With the count gate the gain misses its goal at ff by 0.009
(doc/notes/pfd-gain.md, design review C14). Before the PFD's repair the bench read gain_ratio
1.342 / 1.349 / 1.268 and offset_ps -1.52 / -2.88 / +2.87 at tt / ss / ff. On 3ac33b4 the far
slope (icp_far) was 193.7, 165.0 and 224.0 uA at tt, ss and ff.

The reset pulse with ref and fb together (hand deck of the model's reset step, 20 ps edges, the
pump as load, doc/notes/pfd-gain.md) is 156 ps at tt, 216 ps at ss and 116 ps at ff.
