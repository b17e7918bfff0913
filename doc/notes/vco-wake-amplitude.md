# vco: the amplitude's settling after a wake

**Seen.** The amplitude-loop deck held vcc at 2.5 V, vbn_cml at 0.9481 V and itap at 45 µA at
every corner, and vbn_cml was ideal from t = 0. At ss 125 °C the corner's own bias gives 9.16 mA of
full tail against 10.48 mA, and the bias cell takes up to 130 ns after en to reach its level, so
the deck's 245 ns at tt said nothing of the slowest wake (design review D4).

**Fix.** The deck now holds the bias cell, started from en with the oscillator, at the corner's own
supplies (the Makefile's corner header gives vcc as well as vdd), and runs code 15 at vctrl 0.25 V.
At ss 125 °C vbn_cml reaches its level 99 ns after en, the oscillation starts then, and the swing
lies within 1% of its settled 1.519 Vppd from 294 ns after en (make vco-amp CORNER=ss TEMP=125,
deck of 58c09ee, cell of 8201cb3). That meets the wake's 0.3 µs with 6 ns to spare, so a wake at
ss 125 °C leaves no margin for a slower bias start.

**Also seen.** The settled 1.519 Vppd lies 2.2% under what a 4.5 ns run of the vco bench's deck
gives at the same oo (1.553 Vppd at oo 0.9025 V), and the detector's error there reads −2.4 mV
against +0.15 mV settled. At a fixed swing the detector's reading drifts over the first tens of
nanoseconds: a 16 ns run of the same deck holds 1.558 Vppd while its error, read over 6–16 ns,
is +4.4 mV. The bench reads its rows in the 2.5–4.5 ns window, so its swing figures may be about
2% high and its least Vce slightly low. Self-heating is not the cause: with selft=0 on the pair
and the tail the wake deck settles at 1.522 Vppd (oo 0.9205 V) and the 4.5 ns run at that oo
still gives 1.558 Vppd at −1.9 mV (hand runs on copies of the cell). The slow node has not been
found.
