# model: vctrl went below ground in the cold start

**Seen.** In the model bench's cold start on 00c9eef (tt, all three reference frequencies), vctrl
fell to about -0.6 V within 0.3 µs of the close and then overshot to 0.85 V before it settled
(doc/plots/plot_coldstart.py on build/signoff/model_tt). At the close the phase error is whatever
the free-running search left, up to half a reference period, and the first pump pulses are
nanoseconds long.

**Cause.** The model's pump was two ideal switched currents, fitted over 0.25-0.95 V and applied
at every vctrl. A transistor pump's down current stops at ground and its up current at vdd.

**Fix.** model/pfdcp.sp tapers each current to zero over 0.25 V beyond the fitted range, so the
down current stops at 0 V and the up current at 1.2 V. The taper is an estimate (the fit's sweep
ends at the range's edges, where both currents are still within 5% of their mid-range values).
Near lock vctrl stays between 0.5 and 0.74 V, where the factor is exactly 1, so the relock and
the linear figures do not change. With the taper vctrl's lowest point after the close is
about 0.08 V (doc/plots/coldstart_tt.png), and the tt cold start went from 15.44 / 15.46 /
15.17 µs to 15.44 / 15.41 / 15.13 µs at 245 / 250 / 255 MHz (`python3 model/coldstart.py
build/coldstart_tt` with the tt bench's model.json).
