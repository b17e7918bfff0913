# vco: the amplitude set point over temperature

**Seen.** With a flat detector drop (rpk times a bleed of about 40 µA from vbf, 0.15 V) the
settled tank swing at code 8, vctrl 0.60 V rose from 1.379 to 1.720 Vppd at ss, 1.415 to
1.774 Vppd at tt and 1.494 to 1.886 Vppd at ff between −40 and 125 °C (vco bench on the cell
before the pair's bases came down, as quoted in design review D2). The rise landed where Vbe is lowest, at ff 125 °C, and cost
the pair 0.11 V of its Vce there.

**Cause.** The detector does not read the swing one for one. Its followers charge vpk at the
peak, where their current is highest, while the replica runs at a steady current, so the swing
that a given drop calls for grows with temperature. Two hand runs of the bench's table deck at
tt, code 8, 0.60 V (each at its own rest, the cell with the pair at 0.84·vcc) with rpk of 14 and
17 µm gave a swing of about 1.28·D/D₀ + 0.19 Vppd at −40 °C and 1.55·D/D₀ + 0.30 Vppd at 125 °C,
where D₀ is the drop at rpk 14 µm. To hold the swing the drop must therefore fall by about 24%
from −40 to 125 °C, about −0.22 mV/K at 0.15 V.

**Fix.** About three quarters of the bleed is now half a Vbe over 13 kΩ (Qvb, its base at 1.5 Vbe
from the multiplier Qm, fed with about 30 µA from the tail reference's pmos). The rest stays on
vbf (Qpk, 11 µA). rpk went from 14 to 16.5 µm, so the swing sits near 1.65 Vppd at tt. In the
same hand runs the swing was 1.681 Vppd at −40 °C and 1.658 Vppd at 125 °C (tt), 1.827 and
1.781 Vppd at ff, code 0, 0.95 V, and 1.652 and 1.673 Vppd at ss, code 15, 0.25 V. The bench's
figures are in the datasheet (Oscillator, "Results of the vco bench").

The multiplier and Qvb take their current from the tail reference, which vbf turns off. They
therefore need no switch of their own in standby.
