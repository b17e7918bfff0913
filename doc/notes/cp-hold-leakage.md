# cp: hold leakage into vctrl from the up switch's drain junction (fixed by size)

**Seen.** en low, 125 °C (`cp_leak_tb.sp`, vctrl forced 0.25–0.95 V, bias on and off):
2.9 nA at ss and 4.2 nA with ff models at 125 °C, into vctrl, largest at low vctrl. Limit 1 nA.

**Cause.** Not the channels: every off switch on vctrl has its far side pulled to the opposite
rail (up side to gnd, down side and the preset/vset middles to vdd), so each sees a reverse
gate-source voltage and its channel current is pA. The current is the p+/nwell junction of the
up switch's drain on vctrl, reverse-biased by vdd − vctrl: about 85 pA per µm of width (ss) and
about 130 pA/µm (ff models at 125 °C) at 0.89 V, nearly linear in the voltage, and the same
per µm whatever the finger count (`lk3.sp`, `lk4.sp`).

**Fix.** The up switch is 10 × 0.6u (6 µm in all, was 32 µm); the transmission gate's pmos on
vctrl is 0.15u; the preset nmos 1.5u. Result: at most 0.52 nA (ss) and 0.90 nA (ff at 125 °C)
over 0.25–0.95 V, bias on or off. The price is the up switch's drop, hence Icp −12% at ss at
vctrl 0.95 V (the replica loop keeps up and down matched). The ff figure leaves 10% of margin.
