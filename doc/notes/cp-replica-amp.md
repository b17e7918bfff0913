# cp: replica amplifier could not reach vbn (fixed)

**Seen.** With two five-transistor stages (nmos pair and pmos pair, outputs tied) driving the
down gate vbn, the replica node nr stayed at 0.73 V while vctrl went to 0.95 V (tt); the
mismatch was unchanged from plain mirrors.

**Cause.** A five-transistor stage's output cannot go below its own tail node. With inputs at
0.95 V the nmos pair's tail sits at about 0.32 V, and vbn has to be about 0.33 V: the output
device entered triode. The pmos half was off (tail at vdd − 23 mV).

**Fix, in three steps.**
1. A symmetric stage: both drains of each pair into diodes, mirrored to the output as push and
   pull, so the output range no longer depends on the input level.
2. Gain: with a diode also on vbn the loop gain was about 20 and left 13–40 mV of offset
   between nr and vctrl. vbn is now high-impedance (full gain) and the loop is compensated as a
   two-stage amplifier: 1 pF cap_cmim from vbn to nr with 5 kΩ rppd in series. In the loop
   transient vbn settles within the first ns from its DC point and shows no ringing at 250 MHz
   pulses (no separate step-response bench was run).
3. Headroom of the nmos half: its 8u/2u pmos loads took 0.63 V at ss, leaving the input pair
   0.09 V at vctrl 0.95 V (offset −23 mV); 24u/1u loads fixed it (offset −3.5 mV).

Also: longer mirrors (2 µm) and wider input pairs lowered the systematic offset at mid-range
from −12 mV to about −5 mV.

## Under-damped replica loop (fixed)

**Seen.** With 1 pF and 5 kOhm of Miller compensation the replica node overshot a 10 mV step of
vctrl by 26% / 43% / 38% at 0.25 / 0.6 / 0.95 V (cp bench's step deck, tt; the review measured a
31.5 degree margin at ss).

**Cause.** The amplifier's mirror poles (long diode loads at 20 uA) sit near 100 MHz, close to the
loop's unity gain with 1 pF.

**Fix.** 2 pF with 10 kOhm in series: overshoot at most 0.03% at tt, 0.11% at ss and 8.3% at ff
(cp bench at each corner). 3 pF and 4 pF damped it too but settled more slowly (t90 27-40 ns).
