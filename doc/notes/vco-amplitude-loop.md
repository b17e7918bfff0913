# vco: the amplitude loop's first cuts

The oscillator's tail is set by a peak detector on the bases and an amplifier driving mdiv, which
takes part of a fixed reference current away from the tail's diode (doc/vco.md). Five cuts
failed on the way. Each is listed with its cause and fix, from hand runs of the bench's deck on a
copy of the cell.

**Replica at vbb.** With the detector's replica follower on vbb, the bench could not find oo's rest
at ss, 125 °C (signoff sim, vco, ss, 125 °C): the detector's mean error stayed at −0.12 to
−0.14 V for oo of 1.05 and 1.10 V and −0.07 V at 0.5 V, so the loop railed at full tail. A hand
run from en at code 15 settled nowhere in 300 ns (1.95 Vppd, error −0.12 V).
*Cause.* The bases' DC falls below vbb as the swing grows (the pair rectifies it through the
coupling capacitors) and as the base current grows, by up to about 0.1 V. *Fix.* The replica
follows the bases' mean (bcm, two 21 kΩ from bp and bn with 0.1 pF). The rest was then found in
three or four runs at every corner run.

**vbb at 0.82·vcc.** To keep the tail's Vce under 1.6 V we first lowered vbb from 0.92·vcc to
0.82·vcc. At ss, −40 °C every transient stopped at its first step ("Timestep too small", on
cml_div2's tail), with 0.80 and 0.84·vcc as well, while 0.92·vcc ran. *Cause.* The buffer's
level is vbb − Vbe, which fell to about 1.0 V, and the divider's input pair saturated its tail.
*Fix.* vbb stays at 0.92·vcc, and rce (100 Ω) between the pair's emitters and ec drops 0.2–0.3 V
at the settled current. The largest v(ec) is then 1.34 V at ff, −40 °C (vco bench).

**Amplifier of 2 µm / 4 µm on 30 kΩ.** The pair ran at 5 µA, oo slewed at 2.6 mV/ns and the loop
had not settled 350 ns after en at tt, 27 °C (2.14 Vppd, oo 0.99 V, still moving). *Fix.*
10 µm / 2 µm on 8 kΩ, about 30 µA: 1.68 Vppd, within 1% of its end, 235 ns after en (the
replica still at vbb).

**mdiv of 2 µm / 1 µm.** It could not take the reference away: 3.0 Vppd with oo at 1.2 V at tt.
*Fix.* 16 µm, which moves the swing from 2.4 to 1.2 Vppd over oo of 0.95 to 1.10 V.

**oo at 0 V in standby.** At ss, 125 °C, code 15, vctrl 0.25 V the full tail gives only 1.93 Vppd,
so the error was 10 mV while oo climbed through mdiv's threshold at 0.6 mV/ns. At 300 ns after en
oo was at 0.72 V against a rest near 0.9 V, and the tank at 1.84 Vppd. *Fix.* oo is held at vdd
in standby, where mdiv takes nearly all of the reference. The loop then starts from a small tail
with an error of about −0.15 V and slews oo down: 1.709 Vppd at 295 ns after en.

**Open: the pair's own Vce at ff, 125 °C.** The vco bench's vce_min reads v(tank) − v(ec) and is
met everywhere (0.727 V at least), but rce sits between the pair's emitters (ep) and ec. Run from
en at ff 125 °C, code 0, vctrl 0.95 V the loop settles at 2.04 Vppd and v(tank) − v(ep) falls to
0.249 V (0.554 V at ff −40 °C, 1.46 Vppd). *Cause.* vbb at 0.92·vcc puts the pair's emitters high,
and the hot, fast corner settles at the largest swing. *Fix, not tried.* Bias the buffer's
followers from a base network of their own, so that the pair's bases can sit about 0.25 V lower,
and read vce_min at ep.
