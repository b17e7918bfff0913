# vctrl_mon: a plain switch leaked 2 nA into vctrl

**Failure.** The first test point was the 10 kΩ rppd and a transmission gate of minimum lv
devices (nmos 0.15 µm, pmos 0.15 µm, both 0.13 µm long) to the pin. Off, with the pin held at gnd
or vdd, it put 1.1 to 2.3 nA into vctrl at ff, 125 °C, and 0.12 to 0.27 nA at tt (hand operating
points over vctrl 0.25–0.95 V). The hold budget for vctrl is 1 nA, and the pump alone takes up
to 0.90 nA of it at ff, 125 °C (doc/notes/cp-hold-leakage.md). Longer devices did not help: at
2 µm the lv nmos of the same width leaked more (12.5 nA at ff), which points to a lower threshold
for the long device in the kit's models.

**Cause.** Subthreshold current. An off device with its gate at its own source voltage (gnd for
the nmos when the pin is low, vdd for the pmos when the pin is high) carries the full channel
leakage of a device at Vgs = 0 with up to 0.95 V across it.

**Fix.** Each switch is two devices in series, and while en_mon is low their middle node is pulled
to the far rail: the nmos pair's to vdd, the pmos pair's to gnd. The device next to vctrl then
has its gate below its source by vctrl (nmos) or above it by vdd − vctrl (pmos), and its channel
carries a few pA. What is left is the junction of the pmos drain on vctrl in its vdd well, so
that device is the minimum width. Figures after the fix: doc/interfaces.md (make vctrl-mon).

**Price.** In the middle of the control range both pairs are weak, so the switch's resistance
there is high (see doc/interfaces.md). The test point is meant for a high-impedance DC reading.
