# vwin: wrong threshold, then no hysteresis, on the hi comparator

**Seen 1.** First cut (`tb_vwin.sp`, tt 27 C, vhi = 0.91 V): hi rose at vctrl = 0.80 V.
**Cause 1.** The nmos pair's output cannot fall below its tail node (about 0.5 V), which was already
above the following inverter's threshold.
**Fix 1.** A class-A stage (pmos common source, 1 uA nmos load) after each pair turns the limited swing
into a logic level; the lo comparator got the mirror-image stage (nmos common source, pmos load).

**Seen 2.** hi then tripped at 0.907 V both ways: 0.3 mV of hysteresis.
**Cause 2.** The hysteresis switch was driven by the class-A stage's slow analog output, so the positive
feedback loop had a gain below one around the trip point.
**Fix 2.** The switch is driven by the logic output hi itself (two inverters and the en gate in the loop).
Hysteresis at tt is now 8.6 mV (hi) and 9.7 mV (lo); 9.4 / 10.6 mV at ss and 7.4 / 9.8 mV at ff
(`tb_vwin_{tt,ss,ff}.sp`, vctrl triangle over 400 us).
