# cp: enabling the pump kicked its own bias (fixed)

**Seen.** In the first loop, vctrl moved by +45/-30 mV in the 50-90 ns after the loop closed, and
the PFD and pump alone put -31 fC on the first edge after en, decaying with about 40 ns.

**Cause.** In hold the ten source gates were parked at vdd. When en rose they were switched back
onto icp_ref and dumped about 1.4 pC onto it; the two amplifiers' tails hung on that line and lost
their bias for some 70 ns, so the dummy node wandered by up to 0.4 V.

**Fix.** The amplifiers take their bias from iamp_ref, a line no switch touches, and the sources
stay on in hold, steered to the dummy node. The trim groups switch only with their bits. In the
cp bench the first cycle's charge after en now differs from the steady one by 0.7 fC at tt and ff
and 1.3 fC at ss.

**Side effect.** With the sources always on, the hold pulls of the first revision could no longer
act in hold. At ff and 125 C with the bias off the off down switch leaked 9.7-19 nA into vctrl.
A sense on iamp_ref now turns those pulls on only when the bias is off. Its first sizing
(8u pmos against a 0.15u/10u nmos) read "bias off" with the bias on at tt, pulled the up sources to
gnd and left the pump with no up current; the pmos is now 16u and the nmos 20u long.
